nwf_clkgen unit testbench
.include spice/nwf_clkgen.spice
.include spice/nwf_bootstrap.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, the clock generator on its own source
vdda vdda 0 {vdd}
vbuf vbuf 0 {vdd}
vboot vboot 0 {vdd}
vssa vssa 0 0

* host clock through two kit clock buffers, 200 MHz
vhost host 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
xbuf1 host 0 0 vbuf vbuf clkmid sky130_fd_sc_hd__clkbuf_4
xbuf2 clkmid 0 0 vbuf vbuf clk sky130_fd_sc_hd__clkbuf_4

* wake rises mid-phase at 62 ns
vwake wakesrc 0 pwl(0 0 62n 0 62.05n {vdd})
rwake wakesrc wake 1k

xdut clk wake trk trkb pre lat clkl vdda vssa nwf_clkgen

* loads: array clock lines, logic clock and the real bootstrap
cpre pre 0 0.6p
clat lat 0 0.5p
cclkl clkl 0 20f
vin in 0 1.0
rinp in vinp 50
rinn in vinn 50
xboot vinp vinn hp hn trk trkb vboot vssa nwf_bootstrap
chp hp 0 1p
chn hn 0 1p

.csparam supply = {vdd}

.control
set num_threads=1
save clk wake trk trkb pre lat clkl vdda#branch
tran 5p 130n
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply
let idd = -vdda#branch

* find the clk edge that is timed, 110 ns into the run
meas tran tclk when v(clk)=$&half rise=1 td=110n
let tfrom = tclk - 2.6n
let tafter = tclk + 0.01n

* measure the phases around that edge
meas tran ttrk when v(trk)=$&half fall=1 td=$&tclk
meas tran tprer when v(pre)=$&half rise=1 td=$&tfrom
meas tran tpref when v(pre)=$&half fall=1 td=$&tclk
meas tran tlatr when v(lat)=$&half rise=1 td=$&tclk
meas tran tlatf when v(lat)=$&half fall=1 td=$&tclk
meas tran ttrkb when v(trkb)=$&half rise=1 td=$&tfrom
let trk_fall_ns = 1e9 * (ttrk - tclk)
let trkb_rise_ns = 1e9 * (ttrkb - tclk)
let pre_rise_ns = 1e9 * (tprer - tclk)
let pre_fall_ns = 1e9 * (tpref - tclk)
let lat_rise_ns = 1e9 * (tlatr - tclk)
let lat_fall_ns = 1e9 * (tlatf - tclk)
let pre_lead_ns = 1e9 * (ttrk - tprer)

* measure every output edge, 10 to 90%
let edge = 0
foreach node trk trkb pre lat clkl
  meas tran r0 when v($node)=$&low rise=1 td=$&tfrom
  meas tran r1 when v($node)=$&high rise=1 td=$&tfrom
  meas tran f0 when v($node)=$&high fall=1 td=$&tfrom
  meas tran f1 when v($node)=$&low fall=1 td=$&tfrom
  let rise = r1 - r0
  let fall = f1 - f0
  let worst = 1e12 * max(rise, fall)
  echo "edge_ps_$node = $&worst"
  if rise > edge
    let edge = rise
  end
  if fall > edge
    let edge = fall
  end
end
let edge_max_ps = 1e12 * edge

* average the supply current over 10 cycles awake and 10 cycles asleep
meas tran iawake avg idd from=75n to=125n
meas tran isleep avg idd from=10n to=60n
let idd_ua = 1e6 * iawake
let idd_sleep_ua = 1e6 * isleep

* count output toggles while asleep
meas tran trksleep max v(trk) from=10n to=60n
meas tran latsleep max v(lat) from=10n to=60n
meas tran presleep max v(pre) from=10n to=60n

echo "trk_fall_ns = $&trk_fall_ns"
echo "trkb_rise_ns = $&trkb_rise_ns"
echo "pre_rise_ns = $&pre_rise_ns"
echo "pre_fall_ns = $&pre_fall_ns"
echo "lat_rise_ns = $&lat_rise_ns"
echo "lat_fall_ns = $&lat_fall_ns"
echo "pre_lead_ns = $&pre_lead_ns"
echo "edge_max_ps = $&edge_max_ps"
echo "idd_ua = $&idd_ua"
echo "idd_sleep_ua = $&idd_sleep_ua"
.endc
.end
