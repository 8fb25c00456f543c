natwakeflash held-sample THD
.include spice/nwf_bootstrap.spice
.include spice/nwf_comparator.spice
.include spice/nwf_ladder.spice
.include spice/nwf_powerdown.spice
.include spice/nwf_clkgen.spice
.include spice/nwf_array.spice
.include spice/nwf_core.spice
.include build/stdcells/clkbuf_4.spice
.include benches/sources.inc

* full-scale sine at 61/128 of the sample rate
.param fin={61/128/period}
vinp inp_source 0 sin(1.0 0.175 {fin} 0 0 0)
vinn inn_source 0 sin(1.0 -0.175 {fin} 0 0 0)
vpd pd 0 0

xcore vinp vinn refp refn clk pd trim0 trim1 trim2 trim3
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ clkl sleep vdda vssa nwf_core

.control
set num_threads=1
option klu
save v(xcore.hp) v(xcore.hn) v(xcore.lat)
* 8 warm-up cycles, 128 samples and a margin
tran 100p 695n
wrdata held.txt v(xcore.hp)-v(xcore.hn) v(xcore.lat)
.endc
.end
