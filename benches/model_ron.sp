natwakeflash switch on-resistance at five input levels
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

* test current out of both hold nodes late in the second track phase, switched on in every other run
itestp hp vssa pulse(0 0 8.6n 50p 50p 1.3n 10n)
itestn hn vssa pulse(0 0 8.6n 50p 50p 1.3n 10n)

.control
set num_threads=1
save vinp vinn hp hn
let levels = vector(5)
let levels[0] = 0.825
let levels[1] = 0.9125
let levels[2] = 1.0
let levels[3] = 1.0875
let levels[4] = 1.175
let currents = vector(2)
let currents[1] = 200u
let drops = vector(4)
let failed = 0
let run = 0
let index = 0

* step the input over the range, vinn mirrored about the common mode
let k = 0
while k < 5
  let level = levels[k]
  let mirror = 2.0 - level
  alter vsigp dc = $&level
  alter vsign dc = $&mirror

  * read each switch's drop without and then with the test current, at the same instant
  * The boosted gate takes about a nanosecond to settle, so the drop is read 0.1 ns before
  * trk falls and the run without current takes out what is still settling.
  let run = 0
  while run < 2
    let amps = currents[run]
    alter @itestp[pulse] = [ 0 $&amps 8.6n 50p 50p 1.3n 10n ]
    alter @itestn[pulse] = [ 0 $&amps 8.6n 50p 50p 1.3n 10n ]
    tran 10p 9.9n
    let acrossp = v(vinp) - v(hp)
    let acrossn = v(vinn) - v(hn)
    let index = 2 * run
    foreach side p n
      let drop$side = -1e30
      meas tran drop$side find across$side at=9.85n
      if drop$side < -1e29
        let failed = 1
      end
      let drops[index] = drop$side
      let index = index + 1
    end
    let run = run + 1
  end

  * the on-resistance is the extra drop over the test current
  let pinp = level
  let pinn = mirror
  let index = 0
  foreach side p n
    let ron = (drops[index + 2] - drops[index]) / currents[1]
    if ron <= 0
      let failed = 1
    end
    let pin = pin$side
    echo "on_resistance $side $&pin $&ron"
    let index = index + 1
  end
  let k = k + 1
end

* a failed measure or a drop that does not grow with the current fails the run
if failed = 0
  echo "model_ron: every measure ran"
else
  echo "model_ron: failed, a measure read no drop"
end
.endc
.end
