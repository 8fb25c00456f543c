* natwakeflash comparator slice

.subckt nwf_comparator hp hn tp tn pre lat q qb vdda vssa

* preamp pair A, hp against tp
* 9.2/0.5 in two fingers: WL 4.6 um2 for 2.5 mV a pair, about 25 fF a gate
xmia pn hp sa vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78
xmra pp tp sa vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78

* preamp pair B, hn against tn
* 9.2/0.5 as pair A
xmib pp hn sb vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78
xmrb pn tn sb vssa sky130_fd_pr__nfet_01v8 w=9.2 l=0.5 nf=2 as=2.668 ad=1.334 ps=19.56 pd=9.78

* tail switches
* 1/0.6: on-resistance sets about 75 uA a pair at 16/16 with no bias network
xmta sa pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtb sb pre vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.6 as=0.29 ad=0.29 ps=2.58 pd=2.58

* loads
* 1.41/41: 9.5 kohm for a gain of 4, WL 58 um2 keeps load mismatch near 0.6 mV
xrlp vdda pp vssa sky130_fd_pr__res_high_po w=1.41 l=41
xrln vdda pn vssa sky130_fd_pr__res_high_po w=1.41 l=41

* kickback neutralisation
* The cross caps cancel the input devices' Cgd, so the StrongARM's kick on pp and pn reaches
* hp and hn as common mode. A MIM can be no smaller than 1 x 1 um, so the cross caps are the
* same-side caps plus about 1.6 fF, the input device's Cgd at tt. Bottom plates on hp and hn.
* 1.3/1.3: 4.2 fF
xcnxp pp hp sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
xcnxn pn hn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* 1/1: 2.6 fF, the smallest MIM
xcnsp pn hp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcnsn pp hn sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* StrongARM tail
* 2/0.15: fast turn-on
xmlt ls lat vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* StrongARM inputs
* 2/0.3: their Cgs is what kicks pp and pn as the tail fires, so they are kept small;
* 7 mV pair sigma, divided by the preamp gain
xmlp xp pp ls vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmln xn pn ls vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58

* StrongARM cross-coupled inverters
* NMOS 2/0.3 for matching: this pair alone gave 2.6 mV of offset sigma at 1/0.15 (schematic slice
* bench, ss_85C_1v70, 12 seeds); 2/0.3 has a third of its threshold sigma
xmcp setb resetb xp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmcn resetb setb xn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* PMOS 1/0.15: minimum length for regeneration speed
xmpp setb resetb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpn resetb setb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* StrongARM reset
* 0.5/0.15: resets every node within the 2.5 ns low phase of lat
xmrs setb lat vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmrr resetb lat vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmrp xp lat vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmrn xn lat vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* StrongARM output inverters
* 0.5/1: equal loads on both StrongARM outputs whatever state the SR latch holds
xmsn set setb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmsp set setb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtn reset resetb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmtp reset resetb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SR latch, q side
* NOR with 2/0.15 series PMOS: drives a 5 fF flip-flop input
xmq1 qp reset vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmq2 q qb qp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmq3 q reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmq4 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* SR latch, qb side
* NOR as the q side
xmb1 qbp set vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmb2 qb q qbp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmb3 qb set vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xmb4 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

.ends nwf_comparator
