* the array around the slices under test (written by tools/make_levels.py)

* slices under test
xs31 hp hn t31 t1 pre lat q31 qb31 vdda vssa nwf_comparator
cq31 q31 vssa 6.0f
cwire_qb31 qb31 vssa 1.0f

* the other slices' preamps: partners of the slices under test one by one, so that every
* judged tap drives its two gates, the rest in runs of neighbours drawn once with m
* slice 1
xmia_1 pn_1 hp sa_1 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78
xmra_1 pp_1 t1 sa_1 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78
xmib_1 pp_1 hn sb_1 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78
xmrb_1 pn_1 t31 sb_1 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78
xmta_1 sa_1 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtb_1 sb_1 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrlp_1 vdda pp_1 vssa sky130_fd_pr__res_high_po w=1.41 l=41
xrln_1 vdda pn_1 vssa sky130_fd_pr__res_high_po w=1.41 l=41
xcnxp_1 pp_1 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xcnxn_1 pn_1 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xcnsp_1 pn_1 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcnsn_1 pp_1 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* slices 2 to 5
xmia_4 pn_4 hp sa_4 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmra_4 pp_4 t4 sa_4 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmib_4 pp_4 hn sb_4 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmrb_4 pn_4 t28 sb_4 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmta_4 sa_4 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xmtb_4 sb_4 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xrlp_4 vdda pp_4 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xrln_4 vdda pn_4 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xcnxp_4 pp_4 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnxn_4 pn_4 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnsp_4 pn_4 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xcnsn_4 pp_4 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
* slices 6 to 9
xmia_8 pn_8 hp sa_8 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmra_8 pp_8 t8 sa_8 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmib_8 pp_8 hn sb_8 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmrb_8 pn_8 t24 sb_8 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmta_8 sa_8 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xmtb_8 sb_8 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xrlp_8 vdda pp_8 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xrln_8 vdda pn_8 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xcnxp_8 pp_8 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnxn_8 pn_8 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnsp_8 pn_8 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xcnsn_8 pp_8 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
* slices 10 to 13
xmia_12 pn_12 hp sa_12 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmra_12 pp_12 t12 sa_12 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmib_12 pp_12 hn sb_12 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmrb_12 pn_12 t20 sb_12 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmta_12 sa_12 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xmtb_12 sb_12 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xrlp_12 vdda pp_12 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xrln_12 vdda pn_12 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xcnxp_12 pp_12 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnxn_12 pn_12 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnsp_12 pn_12 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xcnsn_12 pp_12 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
* slices 14 to 17
xmia_16 pn_16 hp sa_16 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmra_16 pp_16 t16 sa_16 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmib_16 pp_16 hn sb_16 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmrb_16 pn_16 t16 sb_16 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmta_16 sa_16 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xmtb_16 sb_16 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xrlp_16 vdda pp_16 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xrln_16 vdda pn_16 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xcnxp_16 pp_16 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnxn_16 pn_16 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnsp_16 pn_16 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xcnsn_16 pp_16 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
* slices 18 to 21
xmia_20 pn_20 hp sa_20 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmra_20 pp_20 t20 sa_20 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmib_20 pp_20 hn sb_20 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmrb_20 pn_20 t12 sb_20 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmta_20 sa_20 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xmtb_20 sb_20 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xrlp_20 vdda pp_20 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xrln_20 vdda pn_20 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xcnxp_20 pp_20 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnxn_20 pn_20 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnsp_20 pn_20 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xcnsn_20 pp_20 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
* slices 22 to 25
xmia_24 pn_24 hp sa_24 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmra_24 pp_24 t24 sa_24 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmib_24 pp_24 hn sb_24 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmrb_24 pn_24 t8 sb_24 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmta_24 sa_24 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xmtb_24 sb_24 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xrlp_24 vdda pp_24 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xrln_24 vdda pn_24 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xcnxp_24 pp_24 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnxn_24 pn_24 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnsp_24 pn_24 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xcnsn_24 pp_24 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
* slices 26 to 29
xmia_28 pn_28 hp sa_28 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmra_28 pp_28 t28 sa_28 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmib_28 pp_28 hn sb_28 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmrb_28 pn_28 t4 sb_28 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmta_28 sa_28 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xmtb_28 sb_28 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xrlp_28 vdda pp_28 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xrln_28 vdda pn_28 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xcnxp_28 pp_28 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnxn_28 pn_28 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnsp_28 pn_28 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xcnsn_28 pp_28 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
* slice 30
xmia_30 pn_30 hp sa_30 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78
xmra_30 pp_30 t30 sa_30 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78
xmib_30 pp_30 hn sb_30 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78
xmrb_30 pn_30 t2 sb_30 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78
xmta_30 sa_30 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtb_30 sb_30 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrlp_30 vdda pp_30 vssa sky130_fd_pr__res_high_po w=1.41 l=41
xrln_30 vdda pn_30 vssa sky130_fd_pr__res_high_po w=1.41 l=41
xcnxp_30 pp_30 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xcnxn_30 pn_30 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xcnsp_30 pn_30 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcnsn_30 pp_30 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* hold nodes and clocks run the stack, 392 um
cwire_hp hp vssa 39.2f
cwire_hn hn vssa 39.2f
cwire_pre pre vssa 39.2f
cwire_lat lat vssa 39.2f

* taps run from the ladder to slices k and 32-k
cwire_t1 t1 vssa 38.0f
cwire_t2 t2 vssa 35.6f
cwire_t3 t3 vssa 33.2f
cwire_t4 t4 vssa 30.8f
cwire_t5 t5 vssa 28.4f
cwire_t6 t6 vssa 26.0f
cwire_t7 t7 vssa 23.6f
cwire_t8 t8 vssa 21.2f
cwire_t9 t9 vssa 18.8f
cwire_t10 t10 vssa 16.4f
cwire_t11 t11 vssa 14.0f
cwire_t12 t12 vssa 11.6f
cwire_t13 t13 vssa 9.2f
cwire_t14 t14 vssa 6.8f
cwire_t15 t15 vssa 4.4f
cwire_t16 t16 vssa 2.0f
cwire_t17 t17 vssa 4.4f
cwire_t18 t18 vssa 6.8f
cwire_t19 t19 vssa 9.2f
cwire_t20 t20 vssa 11.6f
cwire_t21 t21 vssa 14.0f
cwire_t22 t22 vssa 16.4f
cwire_t23 t23 vssa 18.8f
cwire_t24 t24 vssa 21.2f
cwire_t25 t25 vssa 23.6f
cwire_t26 t26 vssa 26.0f
cwire_t27 t27 vssa 28.4f
cwire_t28 t28 vssa 30.8f
cwire_t29 t29 vssa 33.2f
cwire_t30 t30 vssa 35.6f
cwire_t31 t31 vssa 38.0f
