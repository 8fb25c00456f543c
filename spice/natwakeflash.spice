* natwakeflash macro (written by tools/make_levels.py)

.subckt natwakeflash vinp vinn refp refn clk pd trim0 trim1 trim2 trim3
+ dout4 dout3 dout2 dout1 dout0 valid vdda vssa vddd vssd

xcore vinp vinn refp refn clk pd trim0 trim1 trim2 trim3
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ clkl sleep vdda vssa nwf_core

* logic as RTL, first net of each list as its top bit
alogic_in [sleep clkl therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1]
+ [dsleep dclkl dtherm31 dtherm30 dtherm29 dtherm28 dtherm27 dtherm26 dtherm25 dtherm24 dtherm23 dtherm22 dtherm21 dtherm20 dtherm19 dtherm18 dtherm17 dtherm16 dtherm15 dtherm14 dtherm13 dtherm12 dtherm11 dtherm10 dtherm9 dtherm8 dtherm7 dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1] nwf_logic_in
alogic [dsleep dclkl dtherm31 dtherm30 dtherm29 dtherm28 dtherm27 dtherm26 dtherm25 dtherm24 dtherm23 dtherm22 dtherm21 dtherm20 dtherm19 dtherm18 dtherm17 dtherm16 dtherm15 dtherm14 dtherm13 dtherm12 dtherm11 dtherm10 dtherm9 dtherm8 dtherm7 dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1]
+ [dvalid ddout4 ddout3 ddout2 ddout1 ddout0] nwf_logic_rtl
alogic_out [dvalid ddout4 ddout3 ddout2 ddout1 ddout0] [valid dout4 dout3 dout2 dout1 dout0] nwf_logic_out
* one threshold at half the supply, because a level between in_low and in_high is unknown and
* a clock edge through it would clock the logic twice (0 to x, then x to 1)
.model nwf_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=30p fall_delay=30p
.model nwf_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nwf_logic.vvp"]
.model nwf_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p

.ends natwakeflash
