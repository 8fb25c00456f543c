* natwakeflash analog core (written by tools/make_levels.py)

.subckt nwf_core vinp vinn refp refn clk pd trim0 trim1 trim2 trim3
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ clkl sleep vdda vssa

xfront vinp vinn hp hn trk trkb vdda vssa nwf_bootstrap
xclock clk wake trk trkb pre lat clkl vdda vssa nwf_clkgen
xarray hp hn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ pre lat therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 vdda vssa nwf_array
xpower pd trim0 trim1 trim2 trim3 refp rtop sleep wake trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vdda vssa nwf_powerdown
xladder rtop refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3 vdda vssa nwf_ladder

* clock generator beside the switches, logic beside the array
cwire_trk trk vssa 6.0f
cwire_trkb trkb vssa 6.0f
cwire_clkl clkl vssa 15.0f
cwire_sleep sleep vssa 15.0f
cwire_wake wake vssa 10.0f
cwire_rtop rtop vssa 5.0f
cwire_vinp vinp vssa 8.0f
cwire_vinn vinn vssa 8.0f

.ends nwf_core
