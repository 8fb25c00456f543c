nwf_comparator decision time at taps 31/1 and 16/16

* taps as the trimmed ladder gives them, 10.9375 mV a tap around 1.0 V (one LSB apart differentially)
.param step=10.9375m vin=2.1875m
.param t31={0.825 + 31*step} t1={0.825 + 1*step} t16={0.825 + 16*step}
.param hp31lo={1.0 + (t31 - t1)/2 - vin/2} hp31hi={1.0 + (t31 - t1)/2 + vin/2}
.param hn31lo={1.0 - (t31 - t1)/2 + vin/2} hn31hi={1.0 - (t31 - t1)/2 - vin/2}
.param hp16lo={1.0 - vin/2} hp16hi={1.0 + vin/2}
.param hn16lo={1.0 + vin/2} hn16hi={1.0 - vin/2}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* clocks: sampling instants at 5, 10 and 15 ns, pre from -1.2 to +1.6 ns, lat from +0.4 to +2.5 ns
vpre pre 0 pulse(0 {vdd} 3.775n 50p 50p 2.75n 5n)
vlat lat 0 pulse(0 {vdd} 5.375n 50p 50p 2.05n 5n)

* hold nodes: -0.1, +0.1, -0.1 LSB, each set when tracking starts 2.5 ns before its sample
vhp31 hp31src 0 pwl(0 {hp31lo} 7.5n {hp31lo} 7.55n {hp31hi} 12.5n {hp31hi} 12.55n {hp31lo})
vhn31 hn31src 0 pwl(0 {hn31lo} 7.5n {hn31lo} 7.55n {hn31hi} 12.5n {hn31hi} 12.55n {hn31lo})
vhp16 hp16src 0 pwl(0 {hp16lo} 7.5n {hp16lo} 7.55n {hp16hi} 12.5n {hp16hi} 12.55n {hp16lo})
vhn16 hn16src 0 pwl(0 {hn16lo} 7.5n {hn16lo} 7.55n {hn16hi} 12.5n {hn16hi} 12.55n {hn16lo})
rhp31 hp31src hp31 50
rhn31 hn31src hn31 50
rhp16 hp16src hp16 50
rhn16 hn16src hn16 50
chp31 hp31 0 1.2p
chn31 hn31 0 1.2p
chp16 hp16 0 1.2p
chn16 hn16 0 1.2p

* ladder taps
vt31 t31src 0 {t31}
vt1 t1src 0 {t1}
vt16a t16asrc 0 {t16}
vt16b t16bsrc 0 {t16}
rt31 t31src t31 300
rt1 t1src t1 300
rt16a t16asrc t16a 300
rt16b t16bsrc t16b 300
ct31 t31 0 2p
ct1 t1 0 2p
ct16a t16a 0 2p
ct16b t16b 0 2p

* slices and their flip-flop loads
x31 hp31 hn31 t31 t1 pre lat q31 qb31 vdd vss nwf_comparator
x16 hp16 hn16 t16a t16b pre lat q16 qb16 vdd vss nwf_comparator
cq31 q31 0 6f
cqb31 qb31 0 6f
cq16 q16 0 6f
cqb16 qb16 0 6f

* Use Gear integration, because the trapezoidal rule rings on the lat edges.
.option method=gear

.control
set num_threads=1
save q31 qb31 q16 qb16 half
tran 2p 17.6n
let h = v(half)[0]
let worst = 0
let failures = 0

* check each decision and time it to the first output that crosses half the supply
let settled = 0
foreach k 31 16
  foreach sample 5 10 15
    let ts = $sample * 1e-9
    let tcheck = ts + 2.4e-9
    let tend = ts + 2.5e-9
    let qend = -1
    meas tran qend find v(q$k) at=$&tcheck
    let expect_high = 0
    if $sample eq 10
      let expect_high = 1
    end
    let got_high = 0
    if qend gt h
      let got_high = 1
    end
    if got_high ne expect_high
      echo "error: slice $k decided wrongly at the $sample ns sample"
      let failures = failures + 1
    end
    if $sample gt 5
      let tq = -1
      let tqb = -1
      meas tran tq when v(q$k)=$&h cross=1 from=$&ts to=$&tend
      meas tran tqb when v(qb$k)=$&h cross=1 from=$&ts to=$&tend
      if tq lt ts
        echo "error: q$k did not cross after the $sample ns sample"
        let failures = failures + 1
      end
      if tqb lt ts
        echo "error: qb$k did not cross after the $sample ns sample"
        let failures = failures + 1
      end
      if failures eq 0
        let first = tq
        let last = tqb
        if tqb lt tq
          let first = tqb
          let last = tq
        end
        let td = (first - ts) * 1e9
        let tl = (last - ts) * 1e9
        if $sample eq 10
          echo "rise_ns_$k = $&td"
        else
          echo "fall_ns_$k = $&td"
        end
        if td gt worst
          let worst = td
        end
        if tl gt settled
          let settled = tl
        end
      end
    end
  end
end

* print the figure only when every decision was right and timed
if failures eq 0
  echo "both_outputs_ns = $&settled"
  echo "decision_ns = $&worst"
else
  echo "error: $&failures checks failed, so no decision_ns is printed"
end
.endc
.end
