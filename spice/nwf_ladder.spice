* nwf_ladder reference ladder with span trim

.subckt nwf_ladder rtop refn
+ t1 t2 t3 t4 t5 t6 t7 t8
+ t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_p0 trim_p1 trim_p2 trim_p3
+ vdda vssa

* Every resistor in this cell is the same 5.73/0.8 unit U (118 ohm at tt), heads included,
* so the span ratio tracks over process and temperature.

* segments
* 3 x U: 39.3 ohm, 1.26 kohm string, 0.5 mW from the references at tt
xseg1a rb t1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg1b rb t1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg1c rb t1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg2a t1 t2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg2b t1 t2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg2c t1 t2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg3a t2 t3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg3b t2 t3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg3c t2 t3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg4a t3 t4 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg4b t3 t4 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg4c t3 t4 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg5a t4 t5 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg5b t4 t5 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg5c t4 t5 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg6a t5 t6 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg6b t5 t6 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg6c t5 t6 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg7a t6 t7 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg7b t6 t7 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg7c t6 t7 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg8a t7 t8 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg8b t7 t8 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg8c t7 t8 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg9a t8 t9 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg9b t8 t9 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg9c t8 t9 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg10a t9 t10 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg10b t9 t10 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg10c t9 t10 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg11a t10 t11 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg11b t10 t11 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg11c t10 t11 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg12a t11 t12 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg12b t11 t12 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg12c t11 t12 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg13a t12 t13 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg13b t12 t13 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg13c t12 t13 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg14a t13 t14 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg14b t13 t14 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg14c t13 t14 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg15a t14 t15 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg15b t14 t15 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg15c t14 t15 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg16a t15 t16 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg16b t15 t16 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg16c t15 t16 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg17a t16 t17 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg17b t16 t17 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg17c t16 t17 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg18a t17 t18 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg18b t17 t18 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg18c t17 t18 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg19a t18 t19 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg19b t18 t19 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg19c t18 t19 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg20a t19 t20 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg20b t19 t20 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg20c t19 t20 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg21a t20 t21 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg21b t20 t21 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg21c t20 t21 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg22a t21 t22 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg22b t21 t22 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg22c t21 t22 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg23a t22 t23 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg23b t22 t23 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg23c t22 t23 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg24a t23 t24 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg24b t23 t24 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg24c t23 t24 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg25a t24 t25 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg25b t24 t25 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg25c t24 t25 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg26a t25 t26 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg26b t25 t26 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg26c t25 t26 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg27a t26 t27 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg27b t26 t27 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg27c t26 t27 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg28a t27 t28 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg28b t27 t28 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg28c t27 t28 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg29a t28 t29 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg29b t28 t29 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg29c t28 t29 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg30a t29 t30 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg30b t29 t30 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg30c t29 t30 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg31a t30 t31 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg31b t30 t31 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg31c t30 t31 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg32a t31 rt vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg32b t31 rt vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xseg32c t31 rt vssa sky130_fd_pr__res_high_po w=5.73 l=0.8

* tap bypass
* 2 x 28/28: 3.17 pF, 15 fC kick held to 0.22 LSB, 0.25 LSB at the low cap corner
xcap1a t1 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap1b t1 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap2a t2 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap2b t2 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap3a t3 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap3b t3 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap4a t4 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap4b t4 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap5a t5 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap5b t5 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap6a t6 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap6b t6 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap7a t7 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap7b t7 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap8a t8 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap8b t8 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap9a t9 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap9b t9 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap10a t10 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap10b t10 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap11a t11 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap11b t11 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap12a t12 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap12b t12 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap13a t13 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap13b t13 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap14a t14 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap14b t14 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap15a t15 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap15b t15 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap16a t16 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap16b t16 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap17a t17 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap17b t17 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap18a t18 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap18b t18 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap19a t19 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap19b t19 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap20a t20 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap20b t20 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap21a t21 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap21b t21 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap22a t22 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap22b t22 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap23a t23 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap23b t23 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap24a t24 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap24b t24 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap25a t25 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap25b t25 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap26a t26 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap26b t26 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap27a t27 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap27b t27 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap28a t28 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap28b t28 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap29a t29 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap29b t29 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap30a t30 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap30b t30 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap31a t31 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap31b t31 vssa sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* bottom trim
* Each switch is 20% of its own bit's resistance, so the weights stay binary at every
* corner and only the step size follows the switches. Near 0.8 V the LVT NMOS keeps
* 3.3 kohm um at ss_m20C_1v70, where the standard device has 9.9 kohm um.
* 480/0.15 lvt for bit 0: 3.9 ohm at tt, halved for each bit above
* fixed bottom resistor
* U/2 + U/5: puts code 8 on 30 LSB of the whole circuit's T31 - T1 at tt_27C_1v80, where
* U/2 left code 8 0.70 LSB wide and code 7 0.15 LSB wide
xrbotfa refn nbf vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbotfb refn nbf vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbotfc nbf nb0 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbotfd nbf nb0 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbotfe nbf nb0 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbotff nbf nb0 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbotfg nbf nb0 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8

* bottom bit 0
* U/6, one step of about 0.5 LSB in T31 - T1 with both ends
xrbot0a nb0 nb1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot0b nb0 nb1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot0c nb0 nb1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot0d nb0 nb1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot0e nb0 nb1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot0f nb0 nb1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xsbot0 nb0 trim_n0 nb1 vssa sky130_fd_pr__nfet_01v8_lvt w=480 l=0.15 nf=96 as=71.05 ad=69.6 ps=38.42 pd=27.84

* bottom bit 1
* U/3
xrbot1a nb1 nb2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot1b nb1 nb2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot1c nb1 nb2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xsbot1 nb1 trim_n1 nb2 vssa sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=48 as=36.25 ad=34.8 ps=24.5 pd=13.92

* bottom bit 2
* 2U/3
xrbot2a1 nb2 bot2a1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot2a2 bot2a1 nb3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot2b1 nb2 bot2b1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot2b2 bot2b1 nb3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot2c1 nb2 bot2c1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot2c2 bot2c1 nb3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xsbot2 nb2 trim_n2 nb3 vssa sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 as=18.85 ad=17.4 ps=17.54 pd=6.96

* bottom bit 3
* 4U/3
xrbot3a1 nb3 bot3a1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot3a2 bot3a1 bot3a2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot3a3 bot3a2 bot3a3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot3a4 bot3a3 rb vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot3b1 nb3 bot3b1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot3b2 bot3b1 bot3b2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot3b3 bot3b2 bot3b3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot3b4 bot3b3 rb vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot3c1 nb3 bot3c1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot3c2 bot3c1 bot3c2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot3c3 bot3c2 bot3c3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrbot3c4 bot3c3 rb vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xsbot3 nb3 trim_n3 rb vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 as=10.15 ad=8.7 ps=14.06 pd=3.48

* top trim
* Near 1.2 V only a PMOS turns on. Its body sits on rtop, the highest node of the top
* string in every mode, which removes 0.5 V of back bias.
* 3 x 600/0.15 for bit 0: 3.9 ohm at tt, halved for each bit above
* fixed top resistor
* U/2 + U/5, as at the bottom
xrtopfa rt ntf vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtopfb rt ntf vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtopfc ntf nt0 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtopfd ntf nt0 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtopfe ntf nt0 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtopff ntf nt0 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtopfg ntf nt0 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8

* top bit 0
* U/6, one step of about 0.5 LSB in T31 - T1 with both ends
xrtop0a nt0 nt1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop0b nt0 nt1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop0c nt0 nt1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop0d nt0 nt1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop0e nt0 nt1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop0f nt0 nt1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xstop0a nt0 trim_p0 nt1 rtop sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=120 as=88.45 ad=87 ps=45.38 pd=34.8
xstop0b nt0 trim_p0 nt1 rtop sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=120 as=88.45 ad=87 ps=45.38 pd=34.8
xstop0c nt0 trim_p0 nt1 rtop sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=120 as=88.45 ad=87 ps=45.38 pd=34.8

* top bit 1
* U/3
xrtop1a nt1 nt2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop1b nt1 nt2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop1c nt1 nt2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xstop1a nt1 trim_p1 nt2 rtop sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 as=44.95 ad=43.5 ps=27.98 pd=17.4
xstop1b nt1 trim_p1 nt2 rtop sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 as=44.95 ad=43.5 ps=27.98 pd=17.4
xstop1c nt1 trim_p1 nt2 rtop sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60 as=44.95 ad=43.5 ps=27.98 pd=17.4

* top bit 2
* 2U/3
xrtop2a1 nt2 top2a1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop2a2 top2a1 nt3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop2b1 nt2 top2b1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop2b2 top2b1 nt3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop2c1 nt2 top2c1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop2c2 top2c1 nt3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xstop2 nt2 trim_p2 nt3 rtop sky130_fd_pr__pfet_01v8 w=450 l=0.15 nf=90 as=66.7 ad=65.25 ps=36.68 pd=26.1

* top bit 3
* 4U/3
xrtop3a1 nt3 top3a1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop3a2 top3a1 top3a2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop3a3 top3a2 top3a3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop3a4 top3a3 rtop vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop3b1 nt3 top3b1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop3b2 top3b1 top3b2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop3b3 top3b2 top3b3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop3b4 top3b3 rtop vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop3c1 nt3 top3c1 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop3c2 top3c1 top3c2 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop3c3 top3c2 top3c3 vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xrtop3c4 top3c3 rtop vssa sky130_fd_pr__res_high_po w=5.73 l=0.8
xstop3 nt3 trim_p3 rtop rtop sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 as=33.35 ad=33.35 ps=18.34 pd=18.34

.ends nwf_ladder
