* stand-in for the comparator array in the slice bench (written by tools/make_levels.py)

* taps from ideal sources behind the ladder's mid-tap impedance
vtap1 tap_source1 0 {0.825+1*10.9375m}
rtap1 tap_source1 t1 300
ctap1 t1 0 3.17p
vtap2 tap_source2 0 {0.825+2*10.9375m}
rtap2 tap_source2 t2 300
ctap2 t2 0 3.17p
vtap3 tap_source3 0 {0.825+3*10.9375m}
rtap3 tap_source3 t3 300
ctap3 t3 0 3.17p
vtap4 tap_source4 0 {0.825+4*10.9375m}
rtap4 tap_source4 t4 300
ctap4 t4 0 3.17p
vtap5 tap_source5 0 {0.825+5*10.9375m}
rtap5 tap_source5 t5 300
ctap5 t5 0 3.17p
vtap6 tap_source6 0 {0.825+6*10.9375m}
rtap6 tap_source6 t6 300
ctap6 t6 0 3.17p
vtap7 tap_source7 0 {0.825+7*10.9375m}
rtap7 tap_source7 t7 300
ctap7 t7 0 3.17p
vtap8 tap_source8 0 {0.825+8*10.9375m}
rtap8 tap_source8 t8 300
ctap8 t8 0 3.17p
vtap9 tap_source9 0 {0.825+9*10.9375m}
rtap9 tap_source9 t9 300
ctap9 t9 0 3.17p
vtap10 tap_source10 0 {0.825+10*10.9375m}
rtap10 tap_source10 t10 300
ctap10 t10 0 3.17p
vtap11 tap_source11 0 {0.825+11*10.9375m}
rtap11 tap_source11 t11 300
ctap11 t11 0 3.17p
vtap12 tap_source12 0 {0.825+12*10.9375m}
rtap12 tap_source12 t12 300
ctap12 t12 0 3.17p
vtap13 tap_source13 0 {0.825+13*10.9375m}
rtap13 tap_source13 t13 300
ctap13 t13 0 3.17p
vtap14 tap_source14 0 {0.825+14*10.9375m}
rtap14 tap_source14 t14 300
ctap14 t14 0 3.17p
vtap15 tap_source15 0 {0.825+15*10.9375m}
rtap15 tap_source15 t15 300
ctap15 t15 0 3.17p
vtap16 tap_source16 0 {0.825+16*10.9375m}
rtap16 tap_source16 t16 300
ctap16 t16 0 3.17p
vtap17 tap_source17 0 {0.825+17*10.9375m}
rtap17 tap_source17 t17 300
ctap17 t17 0 3.17p
vtap18 tap_source18 0 {0.825+18*10.9375m}
rtap18 tap_source18 t18 300
ctap18 t18 0 3.17p
vtap19 tap_source19 0 {0.825+19*10.9375m}
rtap19 tap_source19 t19 300
ctap19 t19 0 3.17p
vtap20 tap_source20 0 {0.825+20*10.9375m}
rtap20 tap_source20 t20 300
ctap20 t20 0 3.17p
vtap21 tap_source21 0 {0.825+21*10.9375m}
rtap21 tap_source21 t21 300
ctap21 t21 0 3.17p
vtap22 tap_source22 0 {0.825+22*10.9375m}
rtap22 tap_source22 t22 300
ctap22 t22 0 3.17p
vtap23 tap_source23 0 {0.825+23*10.9375m}
rtap23 tap_source23 t23 300
ctap23 t23 0 3.17p
vtap24 tap_source24 0 {0.825+24*10.9375m}
rtap24 tap_source24 t24 300
ctap24 t24 0 3.17p
vtap25 tap_source25 0 {0.825+25*10.9375m}
rtap25 tap_source25 t25 300
ctap25 t25 0 3.17p
vtap26 tap_source26 0 {0.825+26*10.9375m}
rtap26 tap_source26 t26 300
ctap26 t26 0 3.17p
vtap27 tap_source27 0 {0.825+27*10.9375m}
rtap27 tap_source27 t27 300
ctap27 t27 0 3.17p
vtap28 tap_source28 0 {0.825+28*10.9375m}
rtap28 tap_source28 t28 300
ctap28 t28 0 3.17p
vtap29 tap_source29 0 {0.825+29*10.9375m}
rtap29 tap_source29 t29 300
ctap29 t29 0 3.17p
vtap30 tap_source30 0 {0.825+30*10.9375m}
rtap30 tap_source30 t30 300
ctap30 t30 0 3.17p
vtap31 tap_source31 0 {0.825+31*10.9375m}
rtap31 tap_source31 t31 300
ctap31 t31 0 3.17p

* the other slices' input pairs and tail switches as in nwf_comparator, drains on vdda,
* in groups of four drawn once with m=4 at the group's middle tap pair
* slices 1, 2, 3, 4
xload_a3 vdda hp load_sa3 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_ra3 vdda t3 load_sa3 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_ta3 load_sa3 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xload_b3 vdda hn load_sb3 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_rb3 vdda t29 load_sb3 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_tb3 load_sb3 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
* slices 5, 6, 7, 8
xload_a7 vdda hp load_sa7 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_ra7 vdda t7 load_sa7 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_ta7 load_sa7 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xload_b7 vdda hn load_sb7 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_rb7 vdda t25 load_sb7 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_tb7 load_sb7 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
* slices 9, 10, 11, 12
xload_a11 vdda hp load_sa11 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_ra11 vdda t11 load_sa11 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_ta11 load_sa11 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xload_b11 vdda hn load_sb11 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_rb11 vdda t21 load_sb11 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_tb11 load_sb11 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
* slices 13, 14, 15, 17
xload_a15 vdda hp load_sa15 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_ra15 vdda t15 load_sa15 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_ta15 load_sa15 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xload_b15 vdda hn load_sb15 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_rb15 vdda t17 load_sb15 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_tb15 load_sb15 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
* slices 18, 19, 20, 21
xload_a20 vdda hp load_sa20 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_ra20 vdda t20 load_sa20 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_ta20 load_sa20 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xload_b20 vdda hn load_sb20 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_rb20 vdda t12 load_sb20 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_tb20 load_sb20 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
* slices 22, 23, 25, 26
xload_a25 vdda hp load_sa25 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_ra25 vdda t25 load_sa25 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_ta25 load_sa25 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xload_b25 vdda hn load_sb25 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_rb25 vdda t7 load_sb25 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_tb25 load_sb25 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
* slices 27, 28, 29, 30
xload_a29 vdda hp load_sa29 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_ra29 vdda t29 load_sa29 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_ta29 load_sa29 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4
xload_b29 vdda hn load_sb29 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_rb29 vdda t3 load_sb29 vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78 m=4
xload_tb29 load_sb29 pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4

* wire along the stack
cwire_hp hp vssa 39.2f
cwire_hn hn vssa 39.2f
cwire_pre pre vssa 39.2f
cwire_lat lat vssa 39.2f
