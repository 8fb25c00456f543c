nwf_bootstrap on-resistance bench
.include spice/nwf_bootstrap.spice

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* input through 50 ohm on each pin, about the 1.0 V common mode
vsigp sigp 0 dc 1.0
vsign sign 0 dc 1.0
rsrcp sigp vinp 50
rsrcn sign vinn 50

* track clocks with 50 ps edges through a driver's resistance, track phases from 2.5 ns and 7.5 ns
vtrk trk_source 0 pulse(0 {vdd} 2.475n 50p 50p 2.45n 5n)
vtrkb trkb_source 0 pulse({vdd} 0 2.475n 50p 50p 2.45n 5n)
rtrk trk_source trk 100
rtrkb trkb_source trkb 100

xdut vinp vinn hp hn trk trkb vdda vssa nwf_bootstrap

* hold capacitance of the array, about 1 pF on each node
xloadp hp vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xloadn hn vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* test current out of both hold nodes in the second track phase, after the boosted gates settle
itestp hp vssa pulse(0 200u 8.6n 50p 50p 1.2n 10n)
itestn hn vssa pulse(0 200u 8.6n 50p 50p 1.2n 10n)

.control
set num_threads=1
save vinp vinn hp hn
let levels = vector(5)
let levels[0] = 0.825
let levels[1] = 0.9125
let levels[2] = 1.0
let levels[3] = 1.0875
let levels[4] = 1.175
let worst = 0
let failed = 0

* step the input over the range, vinn mirrored about the common mode
let k = 0
while k < 5
  let level = levels[k]
  let mirror = 2.0 - level
  alter vsigp dc = $&level
  alter vsign dc = $&mirror
  tran 2p 9.9n

  * read each switch's drop before and after the test current
  let acrossp = v(vinp) - v(hp)
  let acrossn = v(vinn) - v(hn)
  let pinp = level
  let pinn = mirror
  foreach side p n
    let before = -1e30
    let after = -1e30
    meas tran before find across$side at=8.55n
    meas tran after find across$side at=9.75n
    if before < -1e29
      let failed = 1
    end
    if after < -1e29
      let failed = 1
    end
    let ron = (after - before) / 200u
    if ron <= 0
      let failed = 1
    end
    if ron > worst
      let worst = ron
    end
    let pin = pin$side
    echo "vin$side at $&pin V: on-resistance $&ron ohm"
  end
  let k = k + 1
end

* report the worst only when every measure ran
if failed = 0
  echo "ron_ohm = $&worst"
else
  echo "ron_ohm: a measure failed or read no drop, so no figure is printed"
end
.endc
.end
