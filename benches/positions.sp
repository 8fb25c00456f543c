natwakeflash comparator thresholds at three positions
.include spice/nwf_bootstrap.spice
.include spice/nwf_comparator.spice
.include spice/nwf_clkgen.spice
.include spice/nwf_ladder.spice
.include spice/nwf_powerdown.spice
.include build/stdcells/clkbuf_4.spice
.include benches/sources.inc
.include benches/positions_load.inc

* successive approximation of the thresholds of 31/1, 24/8 and 16/16 in turn, one decision a cycle
* Each accumulator starts at its slice's ideal threshold and moves by window / 2^(m+1) after
* its m-th decision, down when the slice decided 1, so after 9 decisions it lies within 0.125 mV.
.param positions=3 decisions=9 window=128m t0=2.5n overdrive=0.3m
.param t_end={t0+period*(positions*decisions+1)}
vwindow update 0 pulse(0 1 {t0+period+2.6n} 20p 20p 0.76n {period})
bcycle cycle 0 v=floor((time-t0)/period)-1
bslot slot 0 v=v(cycle)-positions*floor((v(cycle)+0.5)/positions)
brank rank 0 v=floor((v(cycle)+0.5)/positions)+1
bnext next 0 v=floor((time-t0+1.5n)/period)-1
bnextslot nextslot 0 v=v(next)-positions*floor((v(next)+0.5)/positions)
vcenter31 center31 0 0.328125
vcenter24 center24 0 0.175
vcenter16 center16 0 0
racc31 acc31 center31 1t
racc24 acc24 center24 1t
racc16 acc16 center16 1t
cacc31 acc31 0 1p
cacc24 acc24 0 1p
cacc16 acc16 0 1p
bacc31 0 acc31 i={1p*window/0.78n}*v(update)*(v(q31) > vdd/2 ? -1 : 1)*(abs(v(slot)) < 0.5 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)*pow(2, -v(rank))
bacc24 0 acc24 i={1p*window/0.78n}*v(update)*(v(q24) > vdd/2 ? -1 : 1)*(abs(v(slot)-1) < 0.5 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)*pow(2, -v(rank))
bacc16 0 acc16 i={1p*window/0.78n}*v(update)*(v(q16) > vdd/2 ? -1 : 1)*(abs(v(slot)-2) < 0.5 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)*pow(2, -v(rank))

* count each kind of decision of 31/1, one volt a decision
rones ones 0 1t
rzeros zeros 0 1t
cones ones 0 1p
czeros zeros 0 1p
bones 0 ones i={1p/0.78n}*v(update)*(v(q31) > vdd/2 ? 1 : 0)*(abs(v(slot)) < 0.5 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)
bzeros 0 zeros i={1p/0.78n}*v(update)*(v(q31) > vdd/2 ? 0 : 1)*(abs(v(slot)) < 0.5 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)

* A search whose decisions all agree has run into its range's end, so it reports nothing.
bsearched searched 0 v=(time > t_end-1.7n && v(ones) > 0.5 && v(zeros) > 0.5) ? 1 : 0

* input of the next sample, switched 1.5 ns before it
bsearch search 0 v=(time > t_end-1.5n) ? v(acc31)+overdrive : (abs(v(nextslot)-1) < 0.5 ? v(acc24) : (abs(v(nextslot)-2) < 0.5 ? v(acc16) : v(acc31)))
binp inp_source 0 v=1.0+v(search)/2
binn inn_source 0 v=1.0-v(search)/2

* ladder at the middle trim code, awake
vpd pd 0 0
xpower pd trim0 trim1 trim2 trim3 refp rtop sleep wake trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vdda vssa nwf_powerdown
xladder rtop refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vdda vssa nwf_ladder

* switches and clocks as in the macro
xfront vinp vinn hp hn trk trkb vdda vssa nwf_bootstrap
xclock clk wake trk trkb pre lat clkl vdda vssa nwf_clkgen
cclkl clkl 0 20f


* offsets in mV
bvos31 vos31 0 v=1e3*(v(acc31)-0.328125)
bvos24 vos24 0 v=1e3*(v(acc24)-0.175)
bvos16 vos16 0 v=1e3*v(acc16)

.tran 100p {t_end+2n}
.meas tran vos_31_mv find v(vos31) when v(searched)=0.5 rise=1
.meas tran vos_24_mv find v(vos24) at={t_end-1.6n}
.meas tran vos_16_mv find v(vos16) at={t_end-1.6n}

* The sparse solver, because KLU took thirty Newton iterations a timepoint on this deck.
.option sparse

.control
set num_threads=1
.endc
.end
