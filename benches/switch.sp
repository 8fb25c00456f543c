natwakeflash bootstrapped switches under the clock generator
.include spice/nwf_bootstrap.spice
.include spice/nwf_clkgen.spice
.include spice/nwf_comparator.spice
.include spice/nwf_ladder.spice
.include spice/nwf_powerdown.spice
.include build/stdcells/clkbuf_4.spice
.include benches/sources.inc
.include benches/slice_load.inc

* five DC levels on each pin, two cycles each, the second one read
* Each level starts 1.5 ns after a clock edge, so the first track phase after it settles it.
* The order puts full-scale steps between samples, as a sine near Nyquist does.
.param t0=2.5n
.param l1=0.825 l2=1.175 l3=0.9125 l4=1.0875 l5=1.0
vinp inp_source 0 pwl(0 {l1} {t0+11.5n} {l1} {t0+11.6n} {l2} {t0+21.5n} {l2} {t0+21.6n} {l3}
+ {t0+31.5n} {l3} {t0+31.6n} {l4} {t0+41.5n} {l4} {t0+41.6n} {l5})
vinn inn_source 0 pwl(0 {2-l1} {t0+11.5n} {2-l1} {t0+11.6n} {2-l2} {t0+21.5n} {2-l2} {t0+21.6n} {2-l3}
+ {t0+31.5n} {2-l3} {t0+31.6n} {2-l4} {t0+41.5n} {2-l4} {t0+41.6n} {2-l5})

* 6 fC on each hold node 0.9 ns after the first edge of each level; the same instant of the
* second cycle, read without it, gives the hold capacitance with the latch kick in both
iprobep 0 hp pulse(0 100u {t0+5.9n} 10p 10p 50p 10n)
iproben 0 hn pulse(0 100u {t0+5.9n} 10p 10p 50p 10n)

* ladder at the middle trim code, awake
vpd pd 0 0
xpower pd trim0 trim1 trim2 trim3 refp rtop sleep wake trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vdda vssa nwf_powerdown
xladder rtop refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vdda vssa nwf_ladder

* switches and clocks as in the macro
xfront vinp vinn hp hn trk trkb vdda vssa nwf_bootstrap
xclock clk wake trk trkb pre lat clkl vdda vssa nwf_clkgen
cclkl clkl 0 20f

* largest voltage across any device of the switches, from both sides
bstress stress 0 v=max(max(max(abs(v(xfront.gatep)-v(xfront.offp)), abs(v(xfront.topp)-v(xfront.gatep))),
+ max(abs(v(xfront.topp)-v(xfront.pgatep)), abs(v(xfront.gatep)-v(vinp)))),
+ max(max(abs(v(xfront.gatep)-v(hp)), abs(v(xfront.topp)-v(vdda))),
+ max(max(abs(v(xfront.gaten)-v(xfront.offn)), abs(v(xfront.topn)-v(xfront.gaten))),
+ max(max(abs(v(xfront.topn)-v(xfront.pgaten)), abs(v(xfront.gaten)-v(vinn))),
+ max(abs(v(xfront.gaten)-v(hn)), abs(v(xfront.topn)-v(vdda)))))))

.tran 100p {t0+52n}

.option sparse

.control
set num_threads=1
run
let vstress_v = 0
let qnet_fc = 0
meas tran vstress_v max v(stress) from=12.5n

* read each level just before its latch fires, and the probe step between its two cycles
let half = v(vdda)[0]/2
let k = 1
while k <= 5
  let read = 2.5n + 10n*k
  meas tran tlat when v(lat)=0.18 rise=1 from=$&read
  meas tran hpa find v(hp) at=$&tlat
  meas tran hna find v(hn) at=$&tlat
  meas tran srcp find v(inp_source) at=$&tlat
  meas tran srcn find v(inn_source) at=$&tlat
  let before = read - 3.7n
  let after = read + 1.3n
  meas tran preon find v(pre) at=$&after
  if preon < 1.8*half
    echo "switch: pre fell before the hold capacitance was read at level $&k"
    quit 1
  end
  meas tran hp1 find v(hp) at=$&before
  meas tran hp0 find v(hp) at=$&after
  meas tran hn1 find v(hn) at=$&before
  meas tran hn0 find v(hn) at=$&after
  let chp = 6f/(hp1 - hp0)
  let chn = 6f/(hn1 - hn0)
  let qp = 1e15*chp*(hpa - srcp)
  let qn = 1e15*chn*(hna - srcn)
  let pedp = 1e3*(hpa - srcp)
  echo "pedestal_mv_$&k = $&pedp"
  echo "charge_p_fc_$&k = $&qp"
  echo "charge_n_fc_$&k = $&qn"
  if abs(qp) > qnet_fc
    let qnet_fc = abs(qp)
  end
  if abs(qn) > qnet_fc
    let qnet_fc = abs(qn)
  end
  let chold_pf = chp*1e12
  echo "hold_cap_pf_$&k = $&chold_pf"
  unlet tlat preon hpa hna srcp srcn hp0 hp1 hn0 hn1
  let k = k + 1
end
echo "qnet_fc = $&qnet_fc"
echo "vstress_v = $&vstress_v"
.endc
.end
