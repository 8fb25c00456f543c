nwf_comparator unit bench
.include spice/nwf_comparator.spice

.param tap=31 ped_mv=0 vin=2.1875m vtest=0
.param tpv={0.825 + tap*10.9375m} tnv={0.825 + (32 - tap)*10.9375m}
.param vcm={1.0 - ped_mv/1000} vth={tpv - tnv}
.param hplo={vcm + vth/2 + vtest/2 - vin/2} hphi={vcm + vth/2 + vtest/2 + vin/2}
.param hnlo={vcm - vth/2 - vtest/2 + vin/2} hnhi={vcm - vth/2 - vtest/2 - vin/2}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* hold nodes, the other 30 comparators as 1 pF
vhp hpsrc 0 pwl(0 {hplo} 4.6n {hplo} 4.65n {hphi} 9.6n {hphi} 9.65n {hplo})
vhn hnsrc 0 pwl(0 {hnlo} 4.6n {hnlo} 4.65n {hnhi} 9.6n {hnhi} 9.65n {hnlo})
rhp hpsrc hp 75
rhn hnsrc hn 75
chp hp 0 1p
chn hn 0 1p

* ladder taps
vtp tpsrc 0 {tpv}
vtn tnsrc 0 {tnv}
rtp tpsrc tp 300
rtn tnsrc tn 300
ctp tp 0 2p
ctn tn 0 2p

* clocks, sampling instants at 2, 7 and 12 ns
vpre pre 0 pulse(0 {vdd} 0.775n 50p 50p 2.75n 5n)
vlat lat 0 pulse(0 {vdd} 2.375n 50p 50p 2.05n 5n)

* comparator and flip-flop load
x1 hp hn tp tn pre lat q qb vdd vss nwf_comparator
* Use Gear integration and a 5 ps step, because a 2 ps step stalled on a lat edge.
.option method=gear
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
save q qb tp tn half x1.pp x1.pn x1.setb x1.resetb i(vdd) i(vtp) i(vtn)
let h = 0.9

* decide -, +, - 0.1 LSB at both positions
* The hold nodes sit at the taps' 1.0 V common mode here (ped_mv = 0).
foreach k 31 16
  alterparam tap=$k
  alterparam vin=2.1875m
  alterparam vtest=0
  reset
  tran 5p 15n
  let h = v(half)[0]
  meas tran qa find v(q) at=3.5n
  meas tran qb1 find v(q) at=8.5n
  meas tran qc find v(q) at=12.3n
  meas tran qd find v(q) at=13.5n
  let dec_minus = qa gt h
  let dec_plus = qb1 gt h
  let hold_plus = qc gt h
  let dec_minus_again = qd gt h
  echo "decision_minus_$k = $&dec_minus"
  echo "decision_plus_$k = $&dec_plus"
  echo "held_plus_at_5p3ns_$k = $&hold_plus"
  echo "decision_minus_again_$k = $&dec_minus_again"

  if dec_plus gt dec_minus
    meas tran t_rise when v(q)=$&h rise=1 from=7n
    let td_rise = (t_rise - 7n)*1e9
  end
  if dec_plus gt dec_minus_again
    meas tran t_fall when v(q)=$&h fall=1 from=12n
    let td_fall = (t_fall - 12n)*1e9
  end
  echo "decision_time_rise_ns_$k = $&td_rise"
  echo "decision_time_fall_ns_$k = $&td_fall"

  meas tran pp1 find v(x1.pp) at=7.35n
  meas tran pn1 find v(x1.pn) at=7.35n
  meas tran pp2 find v(x1.pp) at=12.35n
  meas tran pn2 find v(x1.pn) at=12.35n
  let gain = ((pp1 - pn1) - (pp2 - pn2))/(2*2.1875m)
  let out_offset = ((pp1 - pn1) + (pp2 - pn2))/2*1000
  let latch_cm = (pp1 + pn1)/2
  echo "preamp_gain_$k = $&gain"
  echo "preamp_out_offset_mv_$k = $&out_offset"
  echo "latch_input_cm_v_$k = $&latch_cm"

  let isup = -i(vdd)
  meas tran iavg avg isup from=5n to=10n
  meas tran ion avg isup from=6.5n to=7.3n
  let iavg_ua = iavg*1e6
  let ion_ua = ion*1e6
  let power_uw = iavg*v(vdd)[0]*1e6
  echo "supply_current_avg_ua_$k = $&iavg_ua"
  echo "supply_current_pre_on_ua_$k = $&ion_ua"
  echo "power_avg_uw_$k = $&power_uw"

  let itp = -i(vtp)
  let itn = -i(vtn)
  meas tran qtp integ itp from=5.7n to=7n
  meas tran qtn integ itn from=5.7n to=7n
  meas tran tp0 find v(tp) at=5.7n
  meas tran tp1 find v(tp) at=7n
  meas tran tn0 find v(tn) at=5.7n
  meas tran tn1 find v(tn) at=7n
  let kick_tp = (qtp + 2p*(tp0 - tp1))*1e15
  let kick_tn = (qtn + 2p*(tn0 - tn1))*1e15
  let step_tp = (tp1 - tp0)*1000
  let step_tn = (tn1 - tn0)*1000
  echo "kick_tp_fc_$k = $&kick_tp"
  echo "kick_tn_fc_$k = $&kick_tn"
  echo "tap_error_tp_mv_$k = $&step_tp"
  echo "tap_error_tn_mv_$k = $&step_tn"
  destroy all
end

* time the regeneration from 0.1 mV
alterparam tap=16
alterparam vin=0.1m
reset
tran 1p 9n
let vd = abs(v(x1.setb) - v(x1.resetb))
let t1 = 0
let t2 = 0
meas tran t1 when vd=0.02 rise=1 from=7.4n
meas tran t2 when vd=0.2 rise=1 from=7.4n
let tau_ps = (t2 - t1)/ln(10)*1e12
echo "tau_ps = $&tau_ps"
destroy all

* bisect the threshold over one cycle, with and without a 30 mV hold pedestal
alterparam vin=0
foreach k 31 16
foreach p 0 30
  alterparam tap=$k
  alterparam ped_mv=$p
  let lo = -50m
  let hi = 50m
  repeat 15
    let mid = (lo + hi)/2
    alterparam vtest = $&mid
    reset
    tran 5p 3.6n
    meas tran qend find v(q) at=3.5n
    if qend gt h
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let vos_mv = (lo + hi)/2*1000
  if $p = 0
    echo "vos_mv_$k = $&vos_mv"
  else
    echo "vos_mv_pedestal30_$k = $&vos_mv"
  end
end
end
.endc
.end
