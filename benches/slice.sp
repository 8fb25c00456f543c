natwakeflash comparator slice
.include spice/nwf_bootstrap.spice
.include spice/nwf_comparator.spice
.include spice/nwf_clkgen.spice
.include spice/nwf_ladder.spice
.include spice/nwf_powerdown.spice
.include build/stdcells/clkbuf_4.spice
.include benches/sources.inc
.include benches/slice_load.inc

* successive approximation of the threshold of 31/1, one decision a cycle
* The accumulator starts at the ideal threshold and moves by window / 2^(m+1) after its
* m-th decision, down when the slice decided 1, so after 9 decisions it lies within 0.125 mV.
* The last sample sits 0.3 mV above the found threshold, so its overdrive stays positive.
.param decisions=9 window=128m t0=2.5n overdrive=0.3m
.param t_end={t0+period*(decisions+1)}
vwindow update 0 pulse(0 1 {t0+period+2.6n} 20p 20p 0.76n {period})
brank rank 0 v=floor((time-t0)/period)
vcenter center 0 0.328125
racc acc center 1t
cacc acc 0 1p
bacc 0 acc i={1p*window/0.78n}*v(update)*(v(q31) > vdd/2 ? -1 : 1)*(v(rank) < decisions+0.5 ? 1 : 0)*pow(2, -v(rank))

* count each kind of decision, one volt a decision
rones ones 0 1t
rzeros zeros 0 1t
cones ones 0 1p
czeros zeros 0 1p
bones 0 ones i={1p/0.78n}*v(update)*(v(q31) > vdd/2 ? 1 : 0)*(v(rank) < decisions+0.5 ? 1 : 0)
bzeros 0 zeros i={1p/0.78n}*v(update)*(v(q31) > vdd/2 ? 0 : 1)*(v(rank) < decisions+0.5 ? 1 : 0)

* A search whose decisions all agree has run into its range's end, so it reports nothing.
bsearched searched 0 v=(time > t_end-1.7n && v(ones) > 0.5 && v(zeros) > 0.5) ? 1 : 0

* input of the next sample, switched 1.5 ns before it; a fixed overdrive once the search ends
bsearch search 0 v=(time > t_end-1.5n) ? v(acc)+overdrive : v(acc)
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

* offset in mV
bvos vos 0 v=1e3*(v(acc)-0.328125)

* StrongARM output split in the last cycle, with a step of at most 10 ps there
bsplit split 0 v=abs(v(xs31.setb)-v(xs31.resetb))
vgrid grid 0 pulse(0 1 {t_end+0.3n} 10p 10p 10p 40p 40)
rgrid grid 0 1meg

.tran 100p {t_end+2n}
.meas tran vos_mv find v(vos) when v(searched)=0.5 rise=1

* time two octaves of the split in its exponential region; the post script fits tau to them
* Below 200 mV the common-mode fall of the outputs still shows in some samples.
.meas tran split200 when v(split)=0.2 rise=1 from={t_end+0.2n}
.meas tran split400 when v(split)=0.4 rise=1 from={t_end+0.2n}
.meas tran split800 when v(split)=0.8 rise=1 from={t_end+0.2n}

* The sparse solver, because KLU took thirty Newton iterations a timepoint on this deck.
.option sparse

.control
set num_threads=1
.endc
.end
