natwakeflash slice thresholds for the model at three positions
.include spice/nwf_bootstrap.spice
.include spice/nwf_comparator.spice
.include spice/nwf_clkgen.spice
.include spice/nwf_ladder.spice
.include spice/nwf_powerdown.spice
.include build/stdcells/clkbuf_4.spice
.include benches/sources.inc
.include benches/positions_load.inc

* The model bench sets center31, center24 and center16 to the ladder's tap differences at the
* middle code, from its own DC run of the ladder. With direct=0 the slices sample the input
* through the switches, as in the macro. With direct=1 the hold nodes are also driven as in the
* comparator's unit bench, through 75 ohm from the search source at the common mode common,
* which swamps switches that cannot bring the input to a slice's threshold.

* successive approximation of the thresholds of 31/1, 24/8 and 16/16 in turn, one decision a cycle
* Each accumulator starts at its centre and moves by window / 2^(m+1) after its m-th decision,
* down when the slice decided 1, so after n decisions it lies within window / 2^(n+1).
.param positions=3 decisions=8 window=128m t0=2.5n
.param t_end={t0+period*(positions*decisions+1)}
vwindow update 0 pulse(0 1 {t0+period+2.6n} 20p 20p 0.76n {period})
bcycle cycle 0 v=floor((time-t0)/period)-1
bslot slot 0 v=v(cycle)-positions*floor((v(cycle)+0.5)/positions)
brank rank 0 v=floor((v(cycle)+0.5)/positions)+1
bnext next 0 v=floor((time-t0+1.5n)/period)-1
bnextslot nextslot 0 v=v(next)-positions*floor((v(next)+0.5)/positions)
vcenter31 c31 0 {center31}
vcenter24 c24 0 {center24}
vcenter16 c16 0 {center16}
racc31 acc31 c31 1t
racc24 acc24 c24 1t
racc16 acc16 c16 1t
cacc31 acc31 0 1p
cacc24 acc24 0 1p
cacc16 acc16 0 1p
bacc31 0 acc31 i={1p*window/0.78n}*v(update)*(v(q31) > vdd/2 ? -1 : 1)*(abs(v(slot)) < 0.5 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)*pow(2, -v(rank))
bacc24 0 acc24 i={1p*window/0.78n}*v(update)*(v(q24) > vdd/2 ? -1 : 1)*(abs(v(slot)-1) < 0.5 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)*pow(2, -v(rank))
bacc16 0 acc16 i={1p*window/0.78n}*v(update)*(v(q16) > vdd/2 ? -1 : 1)*(abs(v(slot)-2) < 0.5 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)*pow(2, -v(rank))

* count the decisions of 1 of each slice, one volt a decision
rones31 ones31 0 1t
rones24 ones24 0 1t
rones16 ones16 0 1t
cones31 ones31 0 1p
cones24 ones24 0 1p
cones16 ones16 0 1p
bones31 0 ones31 i={1p/0.78n}*v(update)*(v(q31) > vdd/2 ? 1 : 0)*(abs(v(slot)) < 0.5 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)
bones24 0 ones24 i={1p/0.78n}*v(update)*(v(q24) > vdd/2 ? 1 : 0)*(abs(v(slot)-1) < 0.5 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)
bones16 0 ones16 i={1p/0.78n}*v(update)*(v(q16) > vdd/2 ? 1 : 0)*(abs(v(slot)-2) < 0.5 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)

* input of the next sample, switched 1.5 ns before it
bsearch search 0 v=abs(v(nextslot)-1) < 0.5 ? v(acc24) : (abs(v(nextslot)-2) < 0.5 ? v(acc16) : v(acc31))
.param pins={direct > 0.5 ? common : 1.0}
binp inp_source 0 v=pins+v(search)/2
binn inn_source 0 v=pins-v(search)/2
bhp hp_source 0 v=common+v(search)/2
bhn hn_source 0 v=common-v(search)/2
rhp hp_source hp {direct > 0.5 ? 75 : 1e12}
rhn hn_source hn {direct > 0.5 ? 75 : 1e12}

* ladder at the middle trim code, awake
vpd pd 0 0
xpower pd trim0 trim1 trim2 trim3 refp rtop sleep wake trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vdda vssa nwf_powerdown
xladder rtop refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vdda vssa nwf_ladder

* switches and clocks as in the macro
xfront vinp vinn hp hn trk trkb vdda vssa nwf_bootstrap
xclock clk wake trk trkb pre lat clkl vdda vssa nwf_clkgen
cclkl clkl 0 20f

* found thresholds and decision counts at the end of the search
.tran 100p {t_end}
.meas tran found31 find v(acc31) at={t_end-0.1n}
.meas tran found24 find v(acc24) at={t_end-0.1n}
.meas tran found16 find v(acc16) at={t_end-0.1n}
.meas tran ones31 find v(ones31) at={t_end-0.1n}
.meas tran ones24 find v(ones24) at={t_end-0.1n}
.meas tran ones16 find v(ones16) at={t_end-0.1n}

* The sparse solver, because KLU took thirty Newton iterations a timepoint on this deck.
.option sparse

* write the held difference, lat and the input, to read the held error at each decision
.control
set num_threads=1
save hp hn lat search acc31 acc24 acc16 ones31 ones24 ones16
run
wrdata held.txt v(hp)-v(hn) v(lat) v(search)
.endc
.end
