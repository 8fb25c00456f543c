* the array around the slices under test (written by tools/make_levels.py)

* slices under test
xs31 hp hn t31 t1 pre lat q31 qb31 vdda vssa nwf_comparator
cq31 q31 vssa 6.0f
cwire_qb31 qb31 vssa 1.0f
xs24 hp hn t24 t8 pre lat q24 qb24 vdda vssa nwf_comparator
cq24 q24 vssa 6.0f
cwire_qb24 qb24 vssa 1.0f
xs16 hp hn t16 t16 pre lat q16 qb16 vdda vssa nwf_comparator
cq16 q16 vssa 6.0f
cwire_qb16 qb16 vssa 1.0f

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
* slice 8
xmia_8 pn_8 hp sa_8 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78
xmra_8 pp_8 t8 sa_8 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78
xmib_8 pp_8 hn sb_8 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78
xmrb_8 pn_8 t24 sb_8 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78
xmta_8 sa_8 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtb_8 sb_8 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrlp_8 vdda pp_8 vssa sky130_fd_pr__res_high_po w=1.41 l=41
xrln_8 vdda pn_8 vssa sky130_fd_pr__res_high_po w=1.41 l=41
xcnxp_8 pp_8 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xcnxn_8 pn_8 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xcnsp_8 pn_8 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcnsn_8 pp_8 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1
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
* slices 6 to 7
xmia_7 pn_7 hp sa_7 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=2
xmra_7 pp_7 t7 sa_7 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=2
xmib_7 pp_7 hn sb_7 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=2
xmrb_7 pn_7 t25 sb_7 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=2
xmta_7 sa_7 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2
xmtb_7 sb_7 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2
xrlp_7 vdda pp_7 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=2
xrln_7 vdda pn_7 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=2
xcnxp_7 pp_7 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=2
xcnxn_7 pn_7 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=2
xcnsp_7 pn_7 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xcnsn_7 pp_7 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
* slices 9 to 12
xmia_11 pn_11 hp sa_11 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmra_11 pp_11 t11 sa_11 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmib_11 pp_11 hn sb_11 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmrb_11 pn_11 t21 sb_11 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmta_11 sa_11 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xmtb_11 sb_11 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xrlp_11 vdda pp_11 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xrln_11 vdda pn_11 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xcnxp_11 pp_11 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnxn_11 pn_11 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnsp_11 pn_11 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xcnsn_11 pp_11 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
* slices 13 to 15
xmia_14 pn_14 hp sa_14 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=3
xmra_14 pp_14 t14 sa_14 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=3
xmib_14 pp_14 hn sb_14 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=3
xmrb_14 pn_14 t18 sb_14 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=3
xmta_14 sa_14 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=3
xmtb_14 sb_14 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=3
xrlp_14 vdda pp_14 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=3
xrln_14 vdda pn_14 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=3
xcnxp_14 pp_14 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=3
xcnxn_14 pn_14 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=3
xcnsp_14 pn_14 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=3
xcnsn_14 pp_14 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=3
* slices 17 to 20
xmia_19 pn_19 hp sa_19 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmra_19 pp_19 t19 sa_19 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmib_19 pp_19 hn sb_19 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmrb_19 pn_19 t13 sb_19 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmta_19 sa_19 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xmtb_19 sb_19 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xrlp_19 vdda pp_19 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xrln_19 vdda pn_19 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xcnxp_19 pp_19 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnxn_19 pn_19 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnsp_19 pn_19 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xcnsn_19 pp_19 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
* slices 21 to 23
xmia_22 pn_22 hp sa_22 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=3
xmra_22 pp_22 t22 sa_22 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=3
xmib_22 pp_22 hn sb_22 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=3
xmrb_22 pn_22 t10 sb_22 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=3
xmta_22 sa_22 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=3
xmtb_22 sb_22 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=3
xrlp_22 vdda pp_22 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=3
xrln_22 vdda pn_22 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=3
xcnxp_22 pp_22 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=3
xcnxn_22 pn_22 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=3
xcnsp_22 pn_22 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=3
xcnsn_22 pp_22 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=3
* slices 25 to 28
xmia_27 pn_27 hp sa_27 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmra_27 pp_27 t27 sa_27 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmib_27 pp_27 hn sb_27 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmrb_27 pn_27 t5 sb_27 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xmta_27 sa_27 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xmtb_27 sb_27 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xrlp_27 vdda pp_27 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xrln_27 vdda pn_27 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=4
xcnxp_27 pp_27 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnxn_27 pn_27 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4
xcnsp_27 pn_27 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xcnsn_27 pp_27 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
* slices 29 to 30
xmia_30 pn_30 hp sa_30 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=2
xmra_30 pp_30 t30 sa_30 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=2
xmib_30 pp_30 hn sb_30 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=2
xmrb_30 pn_30 t2 sb_30 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=2
xmta_30 sa_30 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2
xmtb_30 sb_30 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2
xrlp_30 vdda pp_30 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=2
xrln_30 vdda pn_30 vssa sky130_fd_pr__res_high_po w=1.41 l=41 m=2
xcnxp_30 pp_30 hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=2
xcnxn_30 pn_30 hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=2
xcnsp_30 pn_30 hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xcnsn_30 pp_30 hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2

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
