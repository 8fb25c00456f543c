natwakeflash ladder taps at every trim code
.include spice/nwf_ladder.spice
.include spice/nwf_powerdown.spice

* supplies, and the references through the host's 25 ohm
vdda vdda 0 {vdd}
vssa vssa 0 0
vrefp refp_source 0 1.25
rrefp refp_source refp 25
vrefn refn_source 0 0.75
rrefn refn_source refn 25

* trim code, stepped by the loop below
.param trim_code=0
vtrim0 trim0 0 {vdd*(trim_code-2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*floor(trim_code/8)}

* ladder awake, with its power-down block
vpd pd 0 0
xpower pd trim0 trim1 trim2 trim3 refp rtop sleep wake trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vdda vssa nwf_powerdown
xladder rtop refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vdda vssa nwf_ladder

.control
set num_threads=1
let code = 0
while code < 16
  alterparam trim_code = $&code
  reset
  op
  echo "trim code $&code"
  print v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
  print v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
  let code = code + 1
end
.endc
.end
