* nwf_clkgen clock gate, phase generator and drivers

.subckt nwf_clkgen clk wake trk trkb pre lat clkl vdda vssa

* wake inverter
* 0.42/0.15: static, minimum size
xwakebn wakeb wake vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 1/0.18: balanced edges, L 0.18 against pfet leakage
xwakebp wakeb wake vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58

* clock gates
* Only these two gates see clk, so nothing behind them toggles while wake is low.
* 2/0.15 series nfets and 2.4/0.18 pfets: one unit of drive
xnandn1 clkgb clk nandmid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnandn2 nandmid wake vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnandp1 clkgb clk vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 as=0.696 ad=0.696 ps=5.38 pd=5.38
xnandp2 clkgb wake vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 as=0.696 ad=0.696 ps=5.38 pd=5.38
* 2/0.15 nfets and 10/0.18 series pfets: two units of drive for the track chain and the delay line
xnorn1 clkng clk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnorn2 clkng wakeb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnorp1 normid wakeb vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
xnorp2 clkng clk normid vdda sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58

* track clocks
* trkb takes one stage more than trk, so its chain is sized up to keep the two edges close.
* 2/0.15: fanout 3 from the gate
xtrk1n trk1b clkng vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 4.8/0.18: balanced edges, L 0.18 against pfet leakage
xtrk1p trk1b clkng vdda vdda sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 as=1.392 ad=1.392 ps=10.18 pd=10.18
* 6/0.15: trk load about 15 fF with wire
xtrk2n trk trk1b vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
* 14.4/0.18: balanced edges, L 0.18 against pfet leakage
xtrk2p trk trk1b vdda vdda sky130_fd_pr__pfet_01v8 w=14.4 l=0.18 nf=4 as=3.132 ad=2.088 ps=23.34 pd=15.56
* 3/0.15: fanout 3 from the gate
xtrkb1n trkb1 clkng vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
* 7.2/0.18: balanced edges, L 0.18 against pfet leakage
xtrkb1p trkb1 clkng vdda vdda sky130_fd_pr__pfet_01v8 w=7.2 l=0.18 nf=2 as=2.088 ad=1.044 ps=15.56 pd=7.78
* 8/0.15: taper of 3
xtrkb2n trkb2 trkb1 vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
* 19.2/0.18: balanced edges, L 0.18 against pfet leakage
xtrkb2p trkb2 trkb1 vdda vdda sky130_fd_pr__pfet_01v8 w=19.2 l=0.18 nf=4 as=4.176 ad=2.784 ps=30.54 pd=20.36
* 20/0.15: trkb drives the gate pull-downs, about 60 fF
xtrkb3n trkb trkb2 vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16
* 48/0.18: balanced edges, L 0.18 against pfet leakage
xtrkb3p trkb trkb2 vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=8 as=8.7 ad=6.96 ps=62.9 pd=50.32

* preamp delay line
* Long stages set the lead of pre over the aperture. Their delay spreads less over the
* corners than that of a starved stage, which keeps the lead within 0.3 to 1.8 ns.
* 0.42/0.52: about 230 ps a stage, 4 stages to the rising edge
xline1n line1 clkng vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.52 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 1/0.52: balanced edges
xline1p line1 clkng vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.52 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 0.42/0.52: about 230 ps a stage, 4 stages to the rising edge
xline2n line2 line1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.52 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 1/0.52: balanced edges
xline2p line2 line1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.52 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 0.42/0.52: about 230 ps a stage, 4 stages to the rising edge
xline3n line3 line2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.52 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 1/0.52: balanced edges
xline3p line3 line2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.52 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 0.42/0.52: about 230 ps a stage, 4 stages to the rising edge
xline4n line4 line3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.52 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 1/0.52: balanced edges
xline4p line4 line3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.52 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 0.42/0.36: about 170 ps a stage, widens pre
xline5n line5 line4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 1/0.36: balanced edges
xline5p line5 line4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.36 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 0.42/0.36: about 170 ps a stage, widens pre
xline6n line6 line5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 1/0.36: balanced edges
xline6p line6 line5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.36 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pre driver
* The OR of two taps widens pre so that it falls after the slowest decision.
* 2/0.15 nfets and 8/0.18 series pfets: unit NOR
xpreorn1 preor line4 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpreorn2 preor line6 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpreorp1 preormid line4 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
xpreorp2 preor line6 preormid vdda sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
* 8/0.15: taper of 4
xpre1n pre1 preor vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
* 19.2/0.18: balanced edges, L 0.18 against pfet leakage
xpre1p pre1 preor vdda vdda sky130_fd_pr__pfet_01v8 w=19.2 l=0.18 nf=4 as=4.176 ad=2.784 ps=30.54 pd=20.36
* 36/0.15: taper of 4
xpre2n pre2 pre1 vssa vssa sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 as=6.525 ad=5.22 ps=47.9 pd=38.32
* 86.4/0.18: balanced edges, L 0.18 against pfet leakage
xpre2p pre2 pre1 vdda vdda sky130_fd_pr__pfet_01v8 w=86.4 l=0.18 nf=16 as=14.09 ad=12.53 ps=102.4 pd=91.04
* 132/0.15: 0.6 pF in under 60 ps at the slow corners
xpre3n pre pre2 vssa vssa sky130_fd_pr__nfet_01v8 w=132 l=0.15 nf=32 as=20.34 ad=19.14 ps=150.1 pd=141.3
* 316.8/0.18: balanced edges, L 0.18 against pfet leakage
xpre3p pre pre2 vdda vdda sky130_fd_pr__pfet_01v8 w=316.8 l=0.18 nf=32 as=48.81 ad=45.94 ps=346.5 pd=326.1

* latch clock delay
* 0.42/0.15: four stages delay the rise of lat by about 0.3 ns
xlatd1n latd1 clkgb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 1/0.18: balanced edges, L 0.18 against pfet leakage
xlatd1p latd1 clkgb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 0.42/0.15: four stages delay the rise of lat by about 0.3 ns
xlatd2n latd2 latd1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 1/0.18: balanced edges, L 0.18 against pfet leakage
xlatd2p latd2 latd1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 0.42/0.15: four stages delay the rise of lat by about 0.3 ns
xlatd3n latd3 latd2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 1/0.18: balanced edges, L 0.18 against pfet leakage
xlatd3p latd3 latd2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 0.42/0.15: four stages delay the rise of lat by about 0.3 ns
xlatd4n latd4 latd3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 1/0.18: balanced edges, L 0.18 against pfet leakage
xlatd4p latd4 latd3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58

* lat driver
* The NOR of clkgb and its delayed copy rises late and falls with the clk edge.
* 3/0.15 nfets and 12/0.18 series pfets: NOR sized for a taper of 3
xlatnorn1 latnor clkgb vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xlatnorn2 latnor latd4 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xlatnorp1 latnormid clkgb vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
xlatnorp2 latnor latd4 latnormid vdda sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
* 4/0.15: taper of 3
xlat1n lat1 latnor vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 9.6/0.18: balanced edges, L 0.18 against pfet leakage
xlat1p lat1 latnor vdda vdda sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 nf=2 as=2.784 ad=1.392 ps=20.36 pd=10.18
* 12/0.15: taper of 3
xlat2n lat2 lat1 vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58
* 28.8/0.18: balanced edges, L 0.18 against pfet leakage
xlat2p lat2 lat1 vdda vdda sky130_fd_pr__pfet_01v8 w=28.8 l=0.18 nf=8 as=5.22 ad=4.176 ps=38.9 pd=31.12
* 36/0.15: taper of 3
xlat3n lat3 lat2 vssa vssa sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 as=6.525 ad=5.22 ps=47.9 pd=38.32
* 86.4/0.18: balanced edges, L 0.18 against pfet leakage
xlat3p lat3 lat2 vdda vdda sky130_fd_pr__pfet_01v8 w=86.4 l=0.18 nf=16 as=14.09 ad=12.53 ps=102.4 pd=91.04
* 100/0.15: 0.5 pF in under 60 ps at the slow corners
xlat4n lat lat3 vssa vssa sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=32 as=15.41 ad=14.5 ps=116.1 pd=109.3
* 240/0.18: balanced edges, L 0.18 against pfet leakage
xlat4p lat lat3 vdda vdda sky130_fd_pr__pfet_01v8 w=240 l=0.18 nf=32 as=36.97 ad=34.8 ps=264.9 pd=249.3

* logic clock
* 1/0.15: unit
xclkl1n clkg clkgb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 2.4/0.18: balanced edges, L 0.18 against pfet leakage
xclkl1p clkg clkgb vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 as=0.696 ad=0.696 ps=5.38 pd=5.38
* 2/0.15: taper of 3
xclkl2n clkl1 clkg vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 4.8/0.18: balanced edges, L 0.18 against pfet leakage
xclkl2p clkl1 clkg vdda vdda sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 as=1.392 ad=1.392 ps=10.18 pd=10.18
* 6/0.15: 20 fF and wire
xclkl3n clkl clkl1 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
* 14.4/0.18: balanced edges, L 0.18 against pfet leakage
xclkl3p clkl clkl1 vdda vdda sky130_fd_pr__pfet_01v8 w=14.4 l=0.18 nf=4 as=3.132 ad=2.088 ps=23.34 pd=15.56

.ends nwf_clkgen
