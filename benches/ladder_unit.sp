natwakeflash ladder and power-down unit bench
.include spice/nwf_ladder.spice
.include spice/nwf_powerdown.spice

.param code=8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* supplies and references
vdda vdda 0 {vdd}
vssa vssa 0 0
vrefp refp_source 0 1.25
rrefp refp_source refp 25
vrefn refn_source 0 0.75
rrefn refn_source refn 25

* trim code and pd, wake at 5 ns and sleep at 450 ns
vtrim0 trim0_source 0 {vdd*bit0}
rtrim0 trim0_source trim0 100
vtrim1 trim1_source 0 {vdd*bit1}
rtrim1 trim1_source trim1 100
vtrim2 trim2_source 0 {vdd*bit2}
rtrim2 trim2_source trim2 100
vtrim3 trim3_source 0 {vdd*bit3}
rtrim3 trim3_source trim3 100
vpd pd_source 0 pulse({vdd} 0 5n 50p 50p 445n 10u)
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
csleep sleep 0 30f
cwake wake 0 30f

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

* 15 fC turn-on kick on a mid tap and an end tap at 350 ns
vkick kick 0 pwl(0 0 350n 0 350.05n 1.5)
ckick17 kick t17 10f
ckick31 kick t31 10f

.control
set num_threads=1
let lsb = 0.021875

* run the DC point with the ladder awake
alter @vpd[pulse] = [ 0 0 5n 50p 50p 445n 10u ]
op
let span_lsb = (v(t31) - v(t1)) / lsb
let ladder_power_uw = abs(i(vrefp)) * v(vdda) * 1e6
let refp_current_ua = abs(i(vrefp)) * 1e6
let dc_t16 = v(t16)
let supply_v = v(vdda)
set supply = "$&supply_v"
echo "span_lsb = $&span_lsb"
echo "ladder_power_uw = $&ladder_power_uw"
echo "refp_current_ua = $&refp_current_ua"
echo "tap16_v = $&dc_t16"
set dc16 = "$&dc_t16"

* wake from refn, kick, then power down
alter @vpd[pulse] = [ $supply 0 5n 50p 50p 445n 10u ]
tran 20p 1.35u 0 0.5n

* settled values just before the kick
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  meas tran final$k find v(t$k) at=349n
  meas tran kicked$k find v(t$k) at=350.325n
end
let settle16_uv = abs(final16 - $dc16) * 1e6
echo "settle16_uv = $&settle16_uv"

* pair errors against the settled pairs
let wake_error = abs(v(t16) - final16) / 0.01
let kick_worst = 0
foreach k 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let partner = 32 - $k
  let kick_pair = abs((kicked$k - kicked{$&partner}) - (final$k - final{$&partner})) / lsb
  let kick_worst = kick_worst + (kick_pair - kick_worst) * (kick_pair gt kick_worst)
  let pair_error = abs((v(t$k) - v(t{$&partner})) - (final$k - final{$&partner})) / (0.25 * lsb)
  let wake_error = wake_error + (pair_error - wake_error) * (pair_error gt wake_error)
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let tap_error = abs(v(t$k) - final$k) / 0.01
  let wake_error = wake_error + (tap_error - wake_error) * (tap_error gt wake_error)
end
let tap_kick_lsb = kick_worst
echo "tap_kick_lsb = $&tap_kick_lsb"

* wake figures from the pd falling edge
meas tran wake_end when wake_error=1 cross=last from=5n to=349n
let wake_ladder_ns = (wake_end - 5.025n) * 1e9
echo "wake_ladder_ns = $&wake_ladder_ns"
let tap16_error = abs(v(t16) - final16)
meas tran tap16_end when tap16_error=0.01 cross=last from=5n to=349n
let tap16_ns = (tap16_end - 5.025n) * 1e9
echo "tap16_ns = $&tap16_ns"
let pair_error = abs((v(t31) - v(t1)) - (final31 - final1)) / lsb
meas tran pair31_end when pair_error=0.25 cross=last from=5n to=349n
let pair31_ns = (pair31_end - 5.025n) * 1e9
echo "pair31_ns = $&pair31_ns"
let pair_error = abs((v(t24) - v(t8)) - (final24 - final8)) / lsb
meas tran pair24_end when pair_error=0.25 cross=last from=5n to=349n
let pair24_ns = (pair24_end - 5.025n) * 1e9
echo "pair24_ns = $&pair24_ns"
let pair_error = abs((v(t17) - v(t15)) - (final17 - final15)) / lsb
meas tran pair17_end when pair_error=0.25 cross=last from=5n to=349n
let pair17_ns = (pair17_end - 5.025n) * 1e9
echo "pair17_ns = $&pair17_ns"
let span_now = v(t31) - v(t1)
let span_target = 0.9 * (final31 - final1)
meas tran span90 when span_now=span_target rise=1 from=5n to=349n
let span90_ns = (span90 - 5.025n) * 1e9
echo "span90_ns = $&span90_ns"

* drain after pd rises
let drain_error = abs(v(t1) - v(refn))
foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let tap_error = abs(v(t$k) - v(refn))
  let drain_error = drain_error + (tap_error - drain_error) * (tap_error gt drain_error)
end
meas tran drain_end when drain_error=0.005 cross=last from=450n
let pd_drain_ns = (drain_end - 450.025n) * 1e9
echo "pd_drain_ns = $&pd_drain_ns"
meas tran drain_left find drain_error at=1.34u
let drain_left_mv = drain_left * 1e3
echo "drain_left_mv = $&drain_left_mv"
.endc
.end
