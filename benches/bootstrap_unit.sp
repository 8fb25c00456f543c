nwf_bootstrap unit testbench
.include spice/nwf_bootstrap.spice

* stand-in for the 31 comparator inputs on one hold node
.subckt array_standin hold common
xin1 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin2 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin3 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin4 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin5 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin6 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin7 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin8 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin9 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin10 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin11 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin12 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin13 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin14 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin15 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin16 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin17 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin18 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin19 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin20 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin21 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin22 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin23 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin24 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin25 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin26 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin27 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin28 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin29 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin30 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin31 common hold common 0 sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
cwire hold 0 30f
.ends array_standin

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* input through 50 ohm, differential about 1.0 V
.param level=1.0
vsigp sigp 0 dc {level}
vsign sign 0 dc {2.0-level}
rsrcp sigp vinp 50
rsrcn sign vinn 50

* track clocks: trk high 2.6 ns of every 5 ns, apertures at 5.025, 10.025 and 15.025 ns
vtrk trk 0 pulse(0 {vdd} 2.4n 50p 50p 2.55n 5n)
vtrkb trkb 0 pulse({vdd} 0 2.4n 50p 50p 2.55n 5n)

xdut vinp vinn hp hn trk trkb vdda vssa nwf_bootstrap

* array stand-in, its common node stepped from 0.9 V to 0.4 V as the preamps turn on in the third track phase
vcommon commonbase 0 dc 0.4
vstep common commonbase pulse(0.5 0 13.75n 100p 100p 100n)
xarrayp hp common array_standin
xarrayn hn common array_standin

* probe currents: 200 uA during the second track phase, 8 fC in the third hold phase
iron hp 0 pulse(0 200u 8.4n 50p 50p 0.9n 100n)
iprobe 0 hp pulse(0 100u 15.8n 20p 20p 60p 100n)

.control
set num_threads=1
save common vdda vinp vinn hp hn sigp trk xdut.gatep xdut.gaten xdut.topp xdut.botp xdut.offp xdut.pgatep xdut.topn xdut.botn xdut.offn xdut.pgaten
let levels = vector(5)
let levels[0] = 0.825
let levels[1] = 0.9125
let levels[2] = 1.0
let levels[3] = 1.0875
let levels[4] = 1.175
let ron = vector(5)
let pedestal = vector(5)
let qnet = vector(5)
let stress = 0
let sag = 0

* on-resistance, pedestal and held charge at five levels
let k = 0
while k < 5
  let lev = levels[k]
  alter vsigp dc = $&lev
  let levn = 2.0 - lev
  alter vsign dc = $&levn
  tran 2p 16.3n
  let across = v(vinp) - v(hp)
  meas tran a0 find across at=8.35n
  meas tran a1 find across at=9.3n
  let ron[k] = (a1 - a0) / 200u
  meas tran held find v(hp) at=15.6n
  meas tran src find v(sigp) at=15.6n
  let pedestal[k] = 1000 * (held - src)
  meas tran h0 find v(hp) at=15.75n
  meas tran h1 find v(hp) at=16.2n
  let chold = 8f / (h1 - h0)
  let qnet[k] = 1e15 * chold * (held - src)
  let vsw = v(xdut.gatep) - v(xdut.offp)
  let von = v(xdut.topp) - v(xdut.gatep)
  let vpg = v(xdut.topp) - v(xdut.pgatep)
  let vgs = v(xdut.gatep) - v(vinp)
  let vgd = v(xdut.gatep) - v(hp)
  let vch = v(xdut.topp) - v(vdda)
  let drivep = v(xdut.gatep) - 0.5 * (v(vinp) + v(hp) + abs(v(vinp) - v(hp)))
  let driven = v(xdut.gaten) - 0.5 * (v(vinn) + v(hn) + abs(v(vinn) - v(hn)))
  foreach drive drivep driven
    meas tran before find $drive at=13.7n
    meas tran lowest min $drive from=13.7n to=14.95n
    let drop = 100 * (before - lowest) / before
    if drop > sag
      let sag = drop
    end
    unlet before lowest
  end
  foreach pair vsw von vpg vgs vgd vch
    let worst = vecmax(abs($pair))
    if worst > stress
      let stress = worst
    end
  end
  unlet a0 a1 held src h0 h1
  let k = k + 1
end

* report the figures
let ron_0 = ron[0]
echo "ron_0 = $&ron_0"
let ron_1 = ron[1]
echo "ron_1 = $&ron_1"
let ron_2 = ron[2]
echo "ron_2 = $&ron_2"
let ron_3 = ron[3]
echo "ron_3 = $&ron_3"
let ron_4 = ron[4]
echo "ron_4 = $&ron_4"
let pedestal_lo_mv = pedestal[0]
echo "pedestal_lo_mv = $&pedestal_lo_mv"
let pedestal_mid_mv = pedestal[2]
echo "pedestal_mid_mv = $&pedestal_mid_mv"
let pedestal_hi_mv = pedestal[4]
echo "pedestal_hi_mv = $&pedestal_hi_mv"
let qnet_lo_fc = qnet[0]
echo "qnet_lo_fc = $&qnet_lo_fc"
let qnet_mid_fc = qnet[2]
echo "qnet_mid_fc = $&qnet_mid_fc"
let qnet_hi_fc = qnet[4]
echo "qnet_hi_fc = $&qnet_hi_fc"
echo "gate_sag_pct = $&sag"
echo "vstress_max_v = $&stress"
.endc
.end
