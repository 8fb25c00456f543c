natwakeflash held-sample THD
.include spice/nwf_bootstrap.spice
.include spice/nwf_comparator.spice
.include spice/nwf_ladder.spice
.include spice/nwf_powerdown.spice
.include spice/nwf_clkgen.spice
.include build/stdcells/clkbuf_4.spice
.include spice/nwf_array.spice
.include spice/nwf_core.spice
.include benches/sources.inc

xcore vinp vinn refp refn clk pd trim0 trim1 trim2 trim3
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ clkl sleep vdda vssa nwf_core

* full-scale sine at exactly 95.0 MHz, bin 19 of a 40-sample record
vinp inp_source 0 sin(1.0 0.175 95e6 0 0 0)
vinn inn_source 0 sin(1.0 -0.175 95e6 0 0 0)
vpd pd 0 0

* Two transients of 3 warm-up cycles and 20 samples each, the second with the sine half a
* period on, so that its samples are samples 20 to 39 of the record. Each stops 1.5 ns after
* its last sampling edge, past the kick window. The held samples need reltol = 1e-4, because
* reltol = 2e-4 moved thd_dbc by 0.25 dB at ss_m20C_1v70 and 0.89 dB at ff_85C_1v90.
.control
set num_threads=1
option klu
option reltol=1e-4
save v(xcore.hp) v(xcore.hn) v(xcore.lat)
tran 100p 114n
wrdata held0.txt v(xcore.hp) v(xcore.hn) v(xcore.lat)
alter @vinp[sin] = [ 1.0 0.175 95e6 0 0 180 ]
alter @vinn[sin] = [ 1.0 -0.175 95e6 0 0 180 ]
tran 100p 114n
wrdata held1.txt v(xcore.hp) v(xcore.hn) v(xcore.lat)
.endc
.end
