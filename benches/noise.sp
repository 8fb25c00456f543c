natwakeflash comparator noise estimate
.include spice/nwf_comparator.spice

* The comparator is clocked and ngspice has no periodic noise analysis, so this deck gives an
* estimate: the preamp's small-signal noise with pre held on and the latch in reset, referred to
* the hold nodes and integrated to 1 GHz, about 1/(2 x 0.5 ns) for the decision window. The latch
* cannot be frozen in its integration phase, so its share is estimated by hand in the design review.
.param tap=16
.param tpv={0.75 + tap*0.5/32} tnv={0.75 + (32 - tap)*0.5/32}

* supplies and taps
vdd vdda 0 {vdd}
vtp tp 0 {tpv}
vtn tn 0 {tnv}

* hold nodes at the threshold, the differential input as the noise input
vcm cm 0 1.0
vin in 0 dc 0 ac 1
einp hp cm in 0 0.5
einn hn cm in 0 -0.5

* preamp held on, latch in reset
vpre pre 0 {vdd}
vlat lat 0 0
x1 hp hn tp tn pre lat q qb vdda 0 nwf_comparator
cq q 0 6f
cqb qb 0 1f

* kT/C of one hold node pair, about 1.2 pF a node, in uV
bktc ktc 0 v=sqrt(2*1.380649e-23*(temper+273.15)/1.2e-12)*1e6

.control
set num_threads=1

* preamp at 16/16 and 31/1
foreach k 16 31
  alterparam tap=$k
  reset
  noise v(x1.pp,x1.pn) vin dec 20 1e6 1e9
  let preamp_uv = inoise_total*1e6
  echo "preamp_noise_uv_$k = $&preamp_uv"
  destroy all
end

* hold-node kT/C at the corner's temperature
op
let ktc_uv = v(ktc)
echo "hold_ktc_uv = $&ktc_uv"
.endc
.end
