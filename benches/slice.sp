natwakeflash comparator slice
.include spice/nwf_bootstrap.spice
.include spice/nwf_comparator.spice
.include spice/nwf_clkgen.spice
.include build/stdcells/clkbuf_4.spice
.include benches/sources.inc
.include benches/slice_load.inc

* successive approximation of each slice's threshold, one decision a cycle
* A nominal run searches 31/1, 24/8 and 16/16 in turn, a mismatch run 31/1 alone. Each
* accumulator starts at its slice's ideal threshold and moves by 64 mV / 2^m after its m-th
* decision, down when the slice decided 1, so after 9 decisions it lies within 0.125 mV.
.param positions={MC_MM_SWITCH > 0.5 ? 1 : 3} decisions=9 window=128m t0=2.5n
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
bacc31 0 acc31 i={1p*window/0.78n}*v(update)*(v(q31) > 0.85 ? -1 : 1)*(abs(v(slot)) < 0.5 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)*pow(2, -v(rank))
bacc24 0 acc24 i={1p*window/0.78n}*v(update)*(v(q24) > 0.85 ? -1 : 1)*(abs(v(slot)-1) < 0.5 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)*pow(2, -v(rank))
bacc16 0 acc16 i={1p*window/0.78n}*v(update)*(v(q16) > 0.85 ? -1 : 1)*(abs(v(slot)-2) < 0.5 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)*pow(2, -v(rank))

* input of the next sample, switched 1.5 ns before it; 0.1 mV above 31/1 once the search ends
bsearch search 0 v=(time > t_end-1.5n) ? v(acc31)+0.1m : (abs(v(nextslot)-1) < 0.5 ? v(acc24) : (abs(v(nextslot)-2) < 0.5 ? v(acc16) : v(acc31)))
binp inp_source 0 v=1.0+v(search)/2
binn inn_source 0 v=1.0-v(search)/2
vwake wake 0 {vdd}

* switches and clocks as in the macro
xfront vinp vinn hp hn trk trkb vdda vssa nwf_bootstrap
xclock clk wake trk trkb pre lat clkl vdda vssa nwf_clkgen
cclkl clkl 0 20f

* slices under test at 31/1, 24/8 and 16/16, outputs on a flip-flop input
xs31 hp hn t31 t1 pre lat q31 qb31 vdda vssa nwf_comparator
xs24 hp hn t24 t8 pre lat q24 qb24 vdda vssa nwf_comparator
xs16 hp hn t16 t16 pre lat q16 qb16 vdda vssa nwf_comparator
cq31 q31 0 6f
cq24 q24 0 6f
cq16 q16 0 6f
cqb31 qb31 0 1f
cqb24 qb24 0 1f
cqb16 qb16 0 1f

* offsets in mV, and the StrongARM output split of 31/1 in its last cycle
bvos31 vos31 0 v=1e3*(v(acc31)-0.328125)
bvos24 vos24 0 v=1e3*(v(acc24)-0.175)
bvos16 vos16 0 v=1e3*v(acc16)
bsplit split 0 v=abs(v(xs31.setb)-v(xs31.resetb))

.tran 100p {t_end+3.5n}
.meas tran vos_mv find v(vos31) at={t_end-1.6n}
.meas tran vos_24_mv find v(vos24) at={t_end-1.6n}
.meas tran vos_16_mv find v(vos16) at={t_end-1.6n}
.meas tran split_small when v(split)=0.02 rise=1 from={t_end+0.2n}
.meas tran split_large when v(split)=0.2 rise=1 from={t_end+0.2n}
.meas tran tau_ps param='1e12*(split_large-split_small)/2.302585'

.option klu

.control
set num_threads=1
.endc
.end
