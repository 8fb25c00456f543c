* natwakeflash comparator array (written by tools/make_levels.py)

.subckt nwf_array hp hn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ pre lat therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 vdda vssa

xslice1 hp hn t1 t31 pre lat therm1 thermb1 vdda vssa nwf_comparator
xslice2 hp hn t2 t30 pre lat therm2 thermb2 vdda vssa nwf_comparator
xslice3 hp hn t3 t29 pre lat therm3 thermb3 vdda vssa nwf_comparator
xslice4 hp hn t4 t28 pre lat therm4 thermb4 vdda vssa nwf_comparator
xslice5 hp hn t5 t27 pre lat therm5 thermb5 vdda vssa nwf_comparator
xslice6 hp hn t6 t26 pre lat therm6 thermb6 vdda vssa nwf_comparator
xslice7 hp hn t7 t25 pre lat therm7 thermb7 vdda vssa nwf_comparator
xslice8 hp hn t8 t24 pre lat therm8 thermb8 vdda vssa nwf_comparator
xslice9 hp hn t9 t23 pre lat therm9 thermb9 vdda vssa nwf_comparator
xslice10 hp hn t10 t22 pre lat therm10 thermb10 vdda vssa nwf_comparator
xslice11 hp hn t11 t21 pre lat therm11 thermb11 vdda vssa nwf_comparator
xslice12 hp hn t12 t20 pre lat therm12 thermb12 vdda vssa nwf_comparator
xslice13 hp hn t13 t19 pre lat therm13 thermb13 vdda vssa nwf_comparator
xslice14 hp hn t14 t18 pre lat therm14 thermb14 vdda vssa nwf_comparator
xslice15 hp hn t15 t17 pre lat therm15 thermb15 vdda vssa nwf_comparator
xslice16 hp hn t16 t16 pre lat therm16 thermb16 vdda vssa nwf_comparator
xslice17 hp hn t17 t15 pre lat therm17 thermb17 vdda vssa nwf_comparator
xslice18 hp hn t18 t14 pre lat therm18 thermb18 vdda vssa nwf_comparator
xslice19 hp hn t19 t13 pre lat therm19 thermb19 vdda vssa nwf_comparator
xslice20 hp hn t20 t12 pre lat therm20 thermb20 vdda vssa nwf_comparator
xslice21 hp hn t21 t11 pre lat therm21 thermb21 vdda vssa nwf_comparator
xslice22 hp hn t22 t10 pre lat therm22 thermb22 vdda vssa nwf_comparator
xslice23 hp hn t23 t9 pre lat therm23 thermb23 vdda vssa nwf_comparator
xslice24 hp hn t24 t8 pre lat therm24 thermb24 vdda vssa nwf_comparator
xslice25 hp hn t25 t7 pre lat therm25 thermb25 vdda vssa nwf_comparator
xslice26 hp hn t26 t6 pre lat therm26 thermb26 vdda vssa nwf_comparator
xslice27 hp hn t27 t5 pre lat therm27 thermb27 vdda vssa nwf_comparator
xslice28 hp hn t28 t4 pre lat therm28 thermb28 vdda vssa nwf_comparator
xslice29 hp hn t29 t3 pre lat therm29 thermb29 vdda vssa nwf_comparator
xslice30 hp hn t30 t2 pre lat therm30 thermb30 vdda vssa nwf_comparator
xslice31 hp hn t31 t1 pre lat therm31 thermb31 vdda vssa nwf_comparator

* hold nodes and clocks run the stack, 392 um
cwire_hp hp vssa 39.2f
cwire_hn hn vssa 39.2f
cwire_pre pre vssa 39.2f
cwire_lat lat vssa 39.2f

* taps run from the ladder to slices k and 32-k
cwire_t1 t1 vssa 38.0f
cwire_t2 t2 vssa 35.6f
cwire_t3 t3 vssa 33.2f
cwire_t4 t4 vssa 30.8f
cwire_t5 t5 vssa 28.4f
cwire_t6 t6 vssa 26.0f
cwire_t7 t7 vssa 23.6f
cwire_t8 t8 vssa 21.2f
cwire_t9 t9 vssa 18.8f
cwire_t10 t10 vssa 16.4f
cwire_t11 t11 vssa 14.0f
cwire_t12 t12 vssa 11.6f
cwire_t13 t13 vssa 9.2f
cwire_t14 t14 vssa 6.8f
cwire_t15 t15 vssa 4.4f
cwire_t16 t16 vssa 2.0f
cwire_t17 t17 vssa 4.4f
cwire_t18 t18 vssa 6.8f
cwire_t19 t19 vssa 9.2f
cwire_t20 t20 vssa 11.6f
cwire_t21 t21 vssa 14.0f
cwire_t22 t22 vssa 16.4f
cwire_t23 t23 vssa 18.8f
cwire_t24 t24 vssa 21.2f
cwire_t25 t25 vssa 23.6f
cwire_t26 t26 vssa 26.0f
cwire_t27 t27 vssa 28.4f
cwire_t28 t28 vssa 30.8f
cwire_t29 t29 vssa 33.2f
cwire_t30 t30 vssa 35.6f
cwire_t31 t31 vssa 38.0f

* outputs run 40 um to the capture flip-flop, 2 fF input
cwire_therm1 therm1 vssa 6.0f
cwire_thermb1 thermb1 vssa 1.0f
cwire_therm2 therm2 vssa 6.0f
cwire_thermb2 thermb2 vssa 1.0f
cwire_therm3 therm3 vssa 6.0f
cwire_thermb3 thermb3 vssa 1.0f
cwire_therm4 therm4 vssa 6.0f
cwire_thermb4 thermb4 vssa 1.0f
cwire_therm5 therm5 vssa 6.0f
cwire_thermb5 thermb5 vssa 1.0f
cwire_therm6 therm6 vssa 6.0f
cwire_thermb6 thermb6 vssa 1.0f
cwire_therm7 therm7 vssa 6.0f
cwire_thermb7 thermb7 vssa 1.0f
cwire_therm8 therm8 vssa 6.0f
cwire_thermb8 thermb8 vssa 1.0f
cwire_therm9 therm9 vssa 6.0f
cwire_thermb9 thermb9 vssa 1.0f
cwire_therm10 therm10 vssa 6.0f
cwire_thermb10 thermb10 vssa 1.0f
cwire_therm11 therm11 vssa 6.0f
cwire_thermb11 thermb11 vssa 1.0f
cwire_therm12 therm12 vssa 6.0f
cwire_thermb12 thermb12 vssa 1.0f
cwire_therm13 therm13 vssa 6.0f
cwire_thermb13 thermb13 vssa 1.0f
cwire_therm14 therm14 vssa 6.0f
cwire_thermb14 thermb14 vssa 1.0f
cwire_therm15 therm15 vssa 6.0f
cwire_thermb15 thermb15 vssa 1.0f
cwire_therm16 therm16 vssa 6.0f
cwire_thermb16 thermb16 vssa 1.0f
cwire_therm17 therm17 vssa 6.0f
cwire_thermb17 thermb17 vssa 1.0f
cwire_therm18 therm18 vssa 6.0f
cwire_thermb18 thermb18 vssa 1.0f
cwire_therm19 therm19 vssa 6.0f
cwire_thermb19 thermb19 vssa 1.0f
cwire_therm20 therm20 vssa 6.0f
cwire_thermb20 thermb20 vssa 1.0f
cwire_therm21 therm21 vssa 6.0f
cwire_thermb21 thermb21 vssa 1.0f
cwire_therm22 therm22 vssa 6.0f
cwire_thermb22 thermb22 vssa 1.0f
cwire_therm23 therm23 vssa 6.0f
cwire_thermb23 thermb23 vssa 1.0f
cwire_therm24 therm24 vssa 6.0f
cwire_thermb24 thermb24 vssa 1.0f
cwire_therm25 therm25 vssa 6.0f
cwire_thermb25 thermb25 vssa 1.0f
cwire_therm26 therm26 vssa 6.0f
cwire_thermb26 thermb26 vssa 1.0f
cwire_therm27 therm27 vssa 6.0f
cwire_thermb27 thermb27 vssa 1.0f
cwire_therm28 therm28 vssa 6.0f
cwire_thermb28 thermb28 vssa 1.0f
cwire_therm29 therm29 vssa 6.0f
cwire_thermb29 thermb29 vssa 1.0f
cwire_therm30 therm30 vssa 6.0f
cwire_thermb30 thermb30 vssa 1.0f
cwire_therm31 therm31 vssa 6.0f
cwire_thermb31 thermb31 vssa 1.0f

.ends nwf_array
