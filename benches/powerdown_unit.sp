natwakeflash power-down unit bench
.include spice/nwf_ladder.spice
.include spice/nwf_powerdown.spice

.param code=15
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* supplies and references
vdda vdda 0 {vdd}
vssa vssa 0 0
vrefp refp_source 0 1.25
rrefp refp_source refp 25
vrefn refn_source 0 0.75
rrefn refn_source refn 25

* trim code, and pd pulsed low for 20 ns to time the wake edges
vtrim0 trim0_source 0 {vdd*bit0}
rtrim0 trim0_source trim0 100
vtrim1 trim1_source 0 {vdd*bit1}
rtrim1 trim1_source trim1 100
vtrim2 trim2_source 0 {vdd*bit2}
rtrim2 trim2_source trim2 100
vtrim3 trim3_source 0 {vdd*bit3}
rtrim3 trim3_source trim3 100
vpd pd_source 0 pwl(0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd})
rpd pd_source pd 50

* blocks
xpower pd trim0 trim1 trim2 trim3 refp rtop sleep wake
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vdda vssa nwf_powerdown
xladder rtop refn
+ t1 t2 t3 t4 t5 t6 t7 t8
+ t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vdda vssa nwf_ladder

* clock gate and logic loads
csleep_clock sleep 0 20f
csleep_logic sleep 0 10f
cwake_clock wake 0 20f
cwake_logic wake 0 10f

* two preamp input gates on every tap
vchannel channel 0 0.4
xgate1a channel t1 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate1b channel t1 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate2a channel t2 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate2b channel t2 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate3a channel t3 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate3b channel t3 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate4a channel t4 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate4b channel t4 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate5a channel t5 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate5b channel t5 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate6a channel t6 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate6b channel t6 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate7a channel t7 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate7b channel t7 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate8a channel t8 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate8b channel t8 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate9a channel t9 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate9b channel t9 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate10a channel t10 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate10b channel t10 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate11a channel t11 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate11b channel t11 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate12a channel t12 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate12b channel t12 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate13a channel t13 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate13b channel t13 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate14a channel t14 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate14b channel t14 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate15a channel t15 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate15b channel t15 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate16a channel t16 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate16b channel t16 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate17a channel t17 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate17b channel t17 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate18a channel t18 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate18b channel t18 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate19a channel t19 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate19b channel t19 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate20a channel t20 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate20b channel t20 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate21a channel t21 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate21b channel t21 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate22a channel t22 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate22b channel t22 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate23a channel t23 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate23b channel t23 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate24a channel t24 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate24b channel t24 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate25a channel t25 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate25b channel t25 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate26a channel t26 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate26b channel t26 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate27a channel t27 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate27b channel t27 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate28a channel t28 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate28b channel t28 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate29a channel t29 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate29b channel t29 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate30a channel t30 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate30b channel t30 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate31a channel t31 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xgate31b channel t31 channel vssa sky130_fd_pr__nfet_01v8 w=4 l=1.1 as=1.16 ad=1.16 ps=8.58 pd=8.58

.control
set num_threads=1
option method=gear
tran 20p 1u 0 1n

* edges at the 10 ns rise and the 30 ns fall of pd
let half_level = v(vdda)[0] / 2
let low_level = v(vdda)[0] * 0.1
let high_level = v(vdda)[0] * 0.9
set half = "$&half_level"
set low = "$&low_level"
set high = "$&high_level"
meas tran sleep_rise_delay trig v(pd) val=$half rise=1 targ v(sleep) val=$half rise=1
meas tran wake_fall_delay trig v(pd) val=$half rise=1 targ v(wake) val=$half fall=1
meas tran sleep_fall_delay trig v(pd) val=$half fall=1 targ v(sleep) val=$half fall=1
meas tran wake_rise_delay trig v(pd) val=$half fall=1 targ v(wake) val=$half rise=1
meas tran sleep_rise trig v(sleep) val=$low rise=1 targ v(sleep) val=$high rise=1
meas tran sleep_fall trig v(sleep) val=$high fall=1 targ v(sleep) val=$low fall=1
meas tran wake_rise trig v(wake) val=$low rise=1 targ v(wake) val=$high rise=1
meas tran wake_fall trig v(wake) val=$high fall=1 targ v(wake) val=$low fall=1
meas tran gate_rise_delay trig v(pd) val=$half rise=1 targ v(xpower.gate) val=$half rise=1
meas tran gate_fall_delay trig v(pd) val=$half fall=1 targ v(xpower.gate) val=$half fall=1
let sleep_rise_delay_ps = sleep_rise_delay * 1e12
let wake_fall_delay_ps = wake_fall_delay * 1e12
let sleep_fall_delay_ps = sleep_fall_delay * 1e12
let wake_rise_delay_ps = wake_rise_delay * 1e12
let sleep_rise_ps = sleep_rise * 1e12
let sleep_fall_ps = sleep_fall * 1e12
let wake_rise_ps = wake_rise * 1e12
let wake_fall_ps = wake_fall * 1e12
let gate_rise_delay_ps = gate_rise_delay * 1e12
let gate_fall_delay_ps = gate_fall_delay * 1e12
echo "sleep_rise_delay_ps = $&sleep_rise_delay_ps"
echo "wake_fall_delay_ps = $&wake_fall_delay_ps"
echo "sleep_fall_delay_ps = $&sleep_fall_delay_ps"
echo "wake_rise_delay_ps = $&wake_rise_delay_ps"
echo "sleep_rise_ps = $&sleep_rise_ps"
echo "sleep_fall_ps = $&sleep_fall_ps"
echo "wake_rise_ps = $&wake_rise_ps"
echo "wake_fall_ps = $&wake_fall_ps"
echo "gate_rise_delay_ps = $&gate_rise_delay_ps"
echo "gate_fall_delay_ps = $&gate_fall_delay_ps"

* drained ladder before the window
* The window opens 900 ns after pd last rose, past five drain time constants
* (about 60 ns each at ff_85C_1v90) and the 200 ns floor.
let window_start = 940.05n
let window_stop = 950.05n
let drain_error = abs(v(t1) - v(refn))
foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let tap_error = abs(v(t$k) - v(refn))
  let drain_error = drain_error + (tap_error - drain_error) * (tap_error gt drain_error)
end
meas tran drain_left find drain_error at=940.05n
let drain_left_mv = drain_left * 1e3
echo "drain_left_mv = $&drain_left_mv"
let window_start_ns = (window_start - 40.025n) * 1e9
echo "window_start_ns = $&window_start_ns"

* supply and reference currents in power-down
* Average the signed currents and take the magnitude after, because the integrator
* rings by a few uA around zero on the reference pins.
let supply_current = -i(vdda)
let refp_current = -i(vrefp)
let refn_current = -i(vrefn)
meas tran supply_average avg supply_current from=940.05n to=950.05n
meas tran refp_average avg refp_current from=940.05n to=950.05n
meas tran refn_average avg refn_current from=940.05n to=950.05n
let supply_ua = supply_average * 1e6
let refp_ua = abs(refp_average) * 1e6
let refn_ua = abs(refn_average) * 1e6
let pd_current_ua = supply_ua + refp_ua + refn_ua
echo "supply_ua = $&supply_ua"
echo "refp_ua = $&refp_ua"
echo "refn_ua = $&refn_ua"
echo "pd_current_ua = $&pd_current_ua"
.endc
.end
