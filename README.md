# natwakeflash

natwakeflash is a 5-bit, 200 MS/s flash ADC hard macro on SKY130 for the return channel of a pulsed time-of-flight receiver. Two clock-bootstrapped NMOS switches sample the differential input straight onto the gates of 31 comparators, with no sampling capacitor. Each comparator's clocked preamplifier turns on before tracking ends, so the gate capacitance that holds the sample is the same at the aperture as during the hold. Two cross-connected input pairs, each with its own clocked tail, compare vinp with tap k and vinn with tap 32 - k of a trimmed res_high_po ladder, and a StrongARM latch with an SR latch decides. The macro sleeps between laser shots with its ladder open and its clocks stopped, and flags valid codes a fixed number of clocks after it wakes.

```
 vinp -50R-+                          hp/hn (hold nodes, about 1.2 pF each)
 vinn -50R-+ nwf_bootstrap +----------+----------+--- ... ---+
           +------^--------+          |          |           |
                  | trk, trkb   nwf_comparator x31 (preamp, StrongARM, SR latch)
 clk --> nwf_clkgen -- pre, lat ------+          |           |
 pd  --> nwf_powerdown ---------+   t1/t31    t2/t30  ...  t31/t1  <-- nwf_ladder <-- refp, refn, trim[3:0]
                                |     |          |           |
                                +-----+-- therm[31:1] -------+--> nwf_logic (SystemVerilog) --> dout[4:0], valid
```

## Results

The user guide, with ports, timing, power-down, the production trim and the main curves, is `doc/datasheet.rst`.

Every transistor figure below comes from nwf_comparator and nwf_bootstrap simulated from their extracted layouts (capacitance only) and the ladder, power-down block and clock generator from their schematics with estimated wire loads. All figures were made by one whole `.ci/run` on a clean clone at commit 85074bf, which runs `signoff run signoff/natwakeflash.toml` and ended SIGNOFF OPEN with only the rows of `signoff/pending` failing. The sine and sleep benches run the logic as kit cells (its synthesised netlist), every other transistor bench as RTL. The model rows are from the model, whose parameters come from the model bench's own block runs on the extracted cells at each corner. The logic rows come from Icarus and from the stock OpenROAD flow. A row left blank at a corner is judged at the corners the specification names.

| row | limit | tt_27C_1v80 | ss_m20C_1v70 | ss_85C_1v70 | ff_85C_1v90 |
|---|---|---|---|---|---|
| offset_sigma (slice.vos_mv, 40 samples) | at most 6 mV | 4.55 mV | 4.77 mV | 5.18 mV | 4.96 mV |
| held_thd (thd.thd_dbc, 40 samples at 95.0 MHz) | -40 dBc or better | -48.9 dBc | -41.3 dBc | -44.5 dBc | -58.4 dBc |
| wake_up (wake.wake_ns) | at most 100 ns | 41.3 ns | 71.3 ns | 51.3 ns | 31.3 ns |
| span_error (span.span_error_lsb), trim code | within 0.5 LSB | -0.10 LSB, code 8 | -0.36 LSB, code 5 | +0.22 LSB, code 6 | -0.08 LSB, code 8 |
| missing_codes (ramp.missing_codes) | 0 | 0 | 0 | 0 | 0 |
| power (sine.power_mw) | at most 12 mW | 8.83 mW | | | |
| pd_current (sleep.pd_current_ua) | at most 20 uA | | | | 9.65 uA |
| sndr_typical (sine.sndr_db) | at least 26 dB | 31.63 dB | | | |
| sndr_model (model.sndr_db, model, lowest of 16 dies) | at least 26 dB | 26.90 dB | 26.57 dB | 26.68 dB | 26.76 dB |
| model_agreement (ramp.model_error_lsb) | at most 0.5 LSB | 0.00 LSB | 0.50 LSB | 0.50 LSB | 0.25 LSB |
| logic_failures (logic.failures, Icarus) | 0 | 0 | | | |
| logic_reset (logic.reset_unknowns, Icarus) | 0 | 0 | | | |
| flow_setup_slack (flow.setup_slack_ns) | at least 0 ns | 0.079 ns at ss_100C_1v60 | | | |
| flow_hold_slack (flow.hold_slack_ns) | at least 0 ns | 0.104 ns at ff_n40C_1v95 | | | |
| flow_route (flow.route_violations) | 0 | 0 | | | |
| wake_up_stretch (wake.wake_ns, stretch) | at most 50 ns | 41.3 ns | 71.3 ns, missed | 51.3 ns, missed | 31.3 ns |
| latch_tau (slice.tau_ps, stretch) | at most 25 ps | 77.3 ps, missed | | | |

The project's own rows hold the plan's budgets and the design targets of its reviews:

| row | limit | tt_27C_1v80 | ss_m20C_1v70 | ss_85C_1v70 | ff_85C_1v90 |
|---|---|---|---|---|---|
| valid_time (wake.valid_ns), pd falling while clk is low | at most 100 ns | 76.3 ns | 76.3 ns | 76.3 ns | 76.3 ns |
| valid_order (wake.valid_after_wake_ns), pd falling while clk is low | at least 0 ns | 35.0 ns | 5.0 ns | 25.0 ns | 45.0 ns |
| switch_stress (switch.vstress_v) | at most 1.95 V | 1.912 V | 1.840 V | 1.785 V | 1.948 V |
| switch_charge (switch.qnet_fc) | at most 5 fC | 7.24 fC, missed | 12.71 fC, missed | 10.81 fC, missed | 5.55 fC, missed |
| kick (thd.kick_mv, to 0.3 ns after lat), design target | at most 3 mV | 3.33 mV, missed | 5.22 mV, missed | 6.85 mV, missed | 9.23 mV, missed |
| held_thd_target (thd.thd_dbc), design target | -46 dBc or better | -48.9 dBc | -41.3 dBc, missed | -44.5 dBc, missed | -58.4 dBc |
| held_thd_late (thd.thd_late_dbc), design target | -46 dBc or better | -49.2 dBc | -41.7 dBc, missed | -44.4 dBc, missed | -58.9 dBc |

The power and power-down current include the logic as kit cells: with the logic as RTL, the CI run at commit 599478a gave 8.48 mW, 31.25 dB and 9.59 uA. The CI run took 58 minutes on 8 cores (natwakeflash 3432 s of it, its faults 563 s) and printed 331.5 core-minutes of simulation, against budgets of 30 minutes and 200 core-minutes (`ci_time` in the pending list). Of the power-down current, the logic's own leakage is 0.026 uA (sleep.logic_ua). The macro misses the plan's 8 mW power target, because the clock generator draws about 1 mW more than its budget (Design failures, Switches and clocks). The model bench also prints, at the four corners, an SFDR of 39.2, 37.8, 38.3 and 37.5 dB, ENOB of 4.18, 4.12, 4.14 and 4.15, and a share of 0.990, 0.994, 0.990 and 0.986 of 1000 dies trimmed within 0.5 LSB. The held THD is accurate to about 0.25 dB at ss_m20C_1v70, and the span error to about 0.1 LSB there (Design review, Accuracy of the 40-sample thd record). The rows not met yet and the parts not built yet are listed, with their reasons, in `signoff/pending`, which CI prints.

The drawn cells pass their own sign-off (DRC in KLayout's deck and Magic's, LVS, and one row on the cell alone at tt_27C_1v80 and the two extremes):

| cell | size | row | tt_27C_1v80 | ss_m20C_1v70 | ff_85C_1v90 |
|---|---|---|---|---|---|
| nwf_comparator | 71.95 x 9.40 um | decision at 0.1 LSB, at most 1.5 ns | 0.911 ns | 1.181 ns | 0.812 ns |
| nwf_bootstrap | 51.95 x 50.28 um | on-resistance, at most 25 ohm | 21.03 ohm | 22.88 ohm | 22.75 ohm |

## Ports

| pin | direction | level | function |
|---|---|---|---|
| vinp, vinn | input | 1.0 V common mode, +-350 mV differential full scale | signal, from a 50 ohm source on each pin |
| refp, refn | input | 1.25 V and 0.75 V | ladder references from the host's buffer |
| clk | input | CMOS, 200 MHz | sampling clock, sampled at its rising edge |
| pd | input | CMOS, asynchronous | power-down while high, also resets the logic |
| trim[3:0] | input | CMOS, static | span trim code, set in production |
| dout[4:0] | output | CMOS | offset-binary code, registered on the rising edge of clk, one cycle of latency |
| valid | output | CMOS | high a fixed number of clocks after a wake (the 16th rising edge of clk after pd falls, or the 15th when pd falls while clk is high) |
| vdda, vssa | supply | 1.7 to 1.9 V | analog blocks and clock drivers |
| vddd, vssd | supply | 1.7 to 1.9 V | logic |

The references are 1.25 V and 0.75 V rather than 0.4 V apart, so that the widest trim codes have room for every series resistance at the slow corners.

## Model

The real-number model (`rtl/nwf_model.sv`) tracks each pin through the source and its switch's on-resistance onto the hold capacitance, samples at the aperture, adds the array's held error, and compares with 31 thresholds taken from the ladder taps at the trim code plus the slices' offsets, ahead of `nwf_logic` itself. It reads its parameters from `+model_parameters=FILE` and draws comparator offsets from `+offset_sigma_mv` and `+offset_seed`. The model bench (`benches/model.py`) makes those parameters from short block runs at its corner, trims 16 dies with offsets drawn at 6 mV and prints the lowest SNDR near Nyquist, with SFDR, THD, ENOB, DNL, INL and trim_share, the share of 1000 dies trimmed within 0.5 LSB.

## Noise, stability and start-up

The design has no feedback amplifier and no self-biased block. The preamplifier tails are clocked switches with no bias network, and the only loops are the latches, so there is no stability or start-up row. ngspice has no periodic noise analysis, so the noise is an estimate: `make noise` runs .noise on one slice with pre held on, and gives an input-referred preamplifier noise of 0.47 to 1.06 mV rms over the four corners (schematic, integrated to 1 GHz). The kT/C noise of the hold nodes is 76 to 91 uV rms. Both are far below one LSB (21.9 mV).

## Drawn cells

nwf_comparator and nwf_bootstrap are drawn by the gdstk scripts in `layout/`, and `make layout` writes their GDS into `build/layout`. The comparator's dummies are poly stripes over no diffusion and resistor bars without the poly resistor marker, so they form no device, and its extracted netlist holds its 29 schematic devices with the four two-finger input devices as eight. Each has its own sign-off configuration of kind analog (`signoff/nwf_comparator.toml`, `signoff/nwf_bootstrap.toml`) with DRC, LVS, capacitance-only extraction and one row on the cell alone, and every bench of `signoff/natwakeflash.toml` simulates their extracted netlists. The ladder, power-down block and clock generator stay schematic with estimated wire loads.

![nwf_comparator](doc/nwf_comparator_layout.png)

![nwf_bootstrap](doc/nwf_bootstrap_layout.png)

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog, Python 3 with NumPy, and `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is in `signoff/pending`.

Run the converter at the typical corner and print its figures (SNDR near Nyquist and power):

    make typical

Run the tests:

    make test

`make logic` runs the logic testbench around the model (about 10 s), and `make flow` runs the logic through the stock OpenROAD flow for sky130hd from `$FLOW_HOME` (about 4 minutes on 2 cores). `make logic-netlist`, part of `make all`, synthesises the logic with the stock flow and writes it as kit cells into `build/logic`, where the sine and sleep benches take it.

`make signoff` runs the whole sign-off, which takes a long time and every core. `python3 tools/accuracy.py PIECE ... --netlist FILE` runs pieces of the ramp and the span search at the CI settings and at reltol = 1e-4 side by side, on a netlist that a sign-off run wrote (its `cells.spice`). `make tables` makes the sizing tables in `build/tables`, and `make sizes` prints each block's sizes from them. `python3 tools/crossed_corners.py` runs each block's unit bench at the crossed corners that the locked ones leave out (see `doc/crossed_corners.rst`).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a leaf block, and the array, core and macro levels above them (written by `tools/make_levels.py`) |
| rtl/ | the output logic in SystemVerilog, its wrapper for d_cosim, and the real-number model |
| tb/ | the logic testbench around the model |
| flow/ | the stock flow's configuration and constraints for the logic, and its timing script |
| benches/ | the benches: plain ngspice decks, and Python command benches for the whole macro |
| measure/ | the measurements: FFT, transitions, code density and the production trim |
| layout/ | the gdstk scripts of the drawn cells |
| tools/ | sizing tables and scripts, and helpers for running decks outside sign-off |
| tests/ | tests of the measurements, their cases, and the planted faults |
| doc/ | the datasheet and its plots, the design review, the design failures, the crossed corners and the layout pictures |
