natwakeflash SNDR and power near Nyquist
.include spice/nwf_bootstrap.spice
.include spice/nwf_comparator.spice
.include spice/nwf_ladder.spice
.include spice/nwf_powerdown.spice
.include spice/nwf_clkgen.spice
.include spice/nwf_array.spice
.include spice/nwf_core.spice
.include spice/natwakeflash.spice
.include build/stdcells/clkbuf_4.spice
.include benches/sources.inc
.include benches/macro.inc

* 64 samples of bin 31 at 0.5 dB below full scale, after 4 warm-up cycles
.param samples=64 signal_bin=31
.param amplitude={0.175*pwr(10, -0.5/20)} frequency={signal_bin/samples/period}
vinp inp_source 0 sin(1.0 {amplitude} {frequency} 0 0 0)
vinn inn_source 0 sin(1.0 {-amplitude} {frequency} 0 0 0)
vpd pd 0 0

* supply and reference power, 1 V per W
bpower power 0 v=-v(vdda)*(i(vdda)+i(vddd)+i(vrefp))

.option klu

* The transient runs from the control block alone, because a second run in the same session
* loses the co-simulated logic. The record spans samples 4 to 67 (22.5 ns to 342.5 ns).
.control
set num_threads=1
* ngspice drops trtol to 1 for the logic's XSPICE devices, which costs 2.5 times the timepoints
set xtrtol=7
save v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(power)
tran 100p 353.5n
meas tran power_w avg v(power) from=22.5n to=342.5n
let power_mw = 1e3*power_w
print power_mw
wrdata codes.txt v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
