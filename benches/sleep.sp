natwakeflash power-down current
.include spice/nwf_bootstrap.spice
.include spice/nwf_comparator.spice
.include spice/nwf_ladder.spice
.include spice/nwf_powerdown.spice
.include spice/nwf_clkgen.spice
.include spice/nwf_array.spice
.include spice/nwf_core.spice
* the macro with its logic as kit cells, written by tools/logic_netlist.py (make logic-netlist)
.include build/logic/natwakeflash.spice
.include build/logic/nwf_logic.spice
.include build/stdcells/clkbuf_4.spice
.include benches/sources.inc
.include benches/macro.inc

* awake for six cycles, then pd rises with the host's clock still running
.param pd_rise=30n
vinp inp_source 0 1.1
vinn inn_source 0 0.9
vpd pd 0 pwl(0 0 {pd_rise} 0 {pd_rise+100p} {vdd})

* average ten cycles once the open ladder has drained, five of its 4RC/pi^2 and 200 ns at least
* string and bottom trim at code 8 at ff_85C_1v90, and 31 taps of 3.17 pF
.param ladder_r=1367 ladder_c={31*3.17p}
.param drain={4*ladder_r*ladder_c/9.8696}
.param window_start={pd_rise+max(200n, 5*drain)} window_stop={window_start+10*period}

* currents as bench-only voltages, 1 V per A
bsupply supply_current 0 v=-(i(vdda)+i(vddd))
breference reference_current 0 v=abs(i(vrefp))+abs(i(vrefn))

* Steps up to 1 ns: asleep, only the host's clock edges need short steps. At ff_85C_1v90 this
* gave 9.651 uA in 3238 timepoints, against 9.618 uA with steps of at most 100 ps (5414) and
* 9.627 uA with that and reltol = 1e-4 (8421).
.tran 100p {window_stop+1n} 0 1n
.meas tran window_start_ns param='1e9*window_start'
.meas tran supply_a avg v(supply_current) from={window_start} to={window_stop}
.meas tran reference_a avg v(reference_current) from={window_start} to={window_stop}
.meas tran pd_current_ua param='1e6*(supply_a+reference_a)'
* the logic's own leakage, part of supply_a
.meas tran logic_a avg i(vddd) from={window_start} to={window_stop}
.meas tran logic_ua param='-1e6*logic_a'

.option klu

.control
set num_threads=1
.endc
.end
