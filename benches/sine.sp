natwakeflash sine near Nyquist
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

* -0.5 dBFS at 31/64 of the sample rate, 4 warm-up samples and 64 recorded
.param fin={31/64/period} amplitude={0.175*10**(-0.5/20)}
vinp inp_source 0 sin(1.0 {amplitude} {fin} 0 0 0)
vinn inn_source 0 sin(1.0 {-amplitude} {fin} 0 0 0)
vpd pd 0 0

.control
set num_threads=1
option klu
save v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vdda) i(vdda) i(vddd) i(vrefp)
tran 100p 352.5n

* average over the 64 recorded cycles, from edge 4 to edge 68
meas tran idda avg i(vdda) from=22.5n to=342.5n
meas tran iddd avg i(vddd) from=22.5n to=342.5n
meas tran irefp avg i(vrefp) from=22.5n to=342.5n
meas tran supply avg v(vdda) from=22.5n to=342.5n
let analog = -1e3 * supply * idda
let reference = -1e3 * supply * irefp
let power = -1e3 * supply * (idda + iddd + irefp)
echo "analog_mw = $&analog"
echo "reference_mw = $&reference"
echo "power_mw = $&power"
wrdata codes.txt v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
