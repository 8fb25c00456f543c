* nwf_powerdown power-down and trim levels

.subckt nwf_powerdown pd trim0 trim1 trim2 trim3 refp rtop sleep wake
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3
+ vdda vssa

* pd input
* 1/2: one unit load on the pd pin
xinpn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinpp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* sleep and wake drivers
* 2/4: 30 fF of clock gate and logic plus the next stage, fanout about 4
xslpn sleep pdb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xslpp sleep pdb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xwakn wake sleep vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xwakp wake sleep vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ladder switch gate driver
* 4/8: 0.3 pF of switch gate, about 0.15 ns edge so the wake starts at once
xgatn gate pdb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgatp gate pdb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ladder top switch
* 150/0.15: 42 ohm at tt, the balance of the 540 ohm series budget at code 8. The gate
* sits at vdda in power-down, 0.45 V above the source, so the off state holds at ff_85C_1v90.
* The body follows refp, the highest node the switch sees, to avoid 0.5 V of back bias.
xswitch rtop gate refp refp sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=30 as=22.62 ad=21.75 ps=19.28 pd=8.7

* trim levels
* 1/2: static gates, sized for leakage rather than speed
xtp0n trim_p0 trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtp0p trim_p0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtn0n trim_n0 trim_p0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtn0p trim_n0 trim_p0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtp1n trim_p1 trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtp1p trim_p1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtn1n trim_n1 trim_p1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtn1p trim_n1 trim_p1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtp2n trim_p2 trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtp2p trim_p2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtn2n trim_n2 trim_p2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtn2p trim_n2 trim_p2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtp3n trim_p3 trim3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtp3p trim_p3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtn3n trim_n3 trim_p3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtn3p trim_n3 trim_p3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends nwf_powerdown
