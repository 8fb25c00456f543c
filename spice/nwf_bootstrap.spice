* nwf_bootstrap bootstrapped track-and-hold switches

.subckt nwf_bootstrap vinp vinn hp hn trk trkb vdda vssa

* delayed hold clock
* The bottom plates switch on hold_late, after the boosted gates have fallen below the
* input, so the plate pull-down cannot kick a switch that is still on.
* 0.42/0.5: slow first stage puts hold_late about 60 ps after trkb
xdly1 hold_lateb trkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 1/0.5: matched to xdly1, L above 0.15 for low leakage
xdly2 hold_lateb trkb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 4/0.15: drives two plate switches
xdly3 hold_late hold_lateb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 8/0.18: fast rising edge into about 70 fF
xdly4 hold_late hold_lateb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58

* compensation clock
* The compensation caps switch on their own fast copy of trkb, so the returned charge lands
* while the gate falls. On hold_late it landed 0.3 ns later, after the latches had started.
* 1/0.15: minimum delay from trkb
xcpd1 hold_compb trkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 2/0.18: balanced edges, L above 0.15 for low leakage
xcpd2 hold_compb trkb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 4/0.15: two 30 fF caps in about 30 ps
xcpd3 hold_comp hold_compb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 8/0.18: as xcpd3
xcpd4 hold_comp hold_compb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58

* positive side
* xlim shields the gate pull-down: its own gate sits at vdda, so xoff never sees the boosted gate.
* 48/0.15: 25 ohm at 1.175 V in at the slow corners, hold node on the drain strips
xswp hp gatep vinp vssa sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 as=8.7 ad=6.96 ps=62.9 pd=50.32
* 1.15 pF: eight times the boosted node, about 10% of vdd lost to sharing
xcbp botp topp sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* 16/0.18: restores the boost charge with tau about 0.3 ns
xchgp vdda gatep topp topp sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16
* 2/0.15: small to limit the kick into the input pin at the aperture
xbotp vinp gatep botp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 4/0.15: grounds the bottom plate within the hold phase
xrstp botp hold_late vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 7/0.18: boosted gate rises in about 50 ps
xonp gatep pgatep topp topp sky130_fd_pr__pfet_01v8 w=7 l=0.18 nf=2 as=2.03 ad=1.015 ps=15.16 pd=7.58
* 1/0.15: keeps the pass gate one boost below the top plate
xpgnp pgatep gatep botp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 1/0.15: starts the boost while the gate is still low
xkickp pgatep trk botp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 2/0.18: turns the pass gate off in the hold phase
xpgpp pgatep trk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 32/0.15: Vgs limiter, wide so that the node below it follows the falling gate
xlimp gatep vdda offp vssa sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 as=5.8 ad=4.64 ps=42.9 pd=34.32
* 8/0.15: pulls the gate below the input in about 50 ps
xoffp offp trkb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
* 30 fF: returns the channel and overlap charge the switch leaves on the hold node
xcmpp hold_comp hp sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* negative side, mirror of the positive side
* as xswp
xswn hn gaten vinn vssa sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 as=8.7 ad=6.96 ps=62.9 pd=50.32
* as xcbp
xcbn botn topn sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* as xchgp
xchgn vdda gaten topn topn sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16
* as xbotp
xbotn vinn gaten botn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* as xrstp
xrstn botn hold_late vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* as xonp
xonn gaten pgaten topn topn sky130_fd_pr__pfet_01v8 w=7 l=0.18 nf=2 as=2.03 ad=1.015 ps=15.16 pd=7.58
* as xpgnp
xpgnn pgaten gaten botn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as xkickp
xkickn pgaten trk botn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* as xpgpp
xpgpn pgaten trk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.18 as=0.58 ad=0.58 ps=4.58 pd=4.58
* as xlimp
xlimn gaten vdda offn vssa sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 as=5.8 ad=4.64 ps=42.9 pd=34.32
* as xoffp
xoffn offn trkb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58
* as xcmpp
xcmpn hold_comp hn sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends nwf_bootstrap
