Design review
=============

The architecture of natwakeflash was reviewed before any design work by readers who had only the
specification and the plan, and a second review of the plan followed. Every finding is listed
below with its failing case, its severity, the fix taken and the test or run that covers it. A
finding marked *open* has its part built but its covering run not yet met, and stands in the
pending list that CI prints. A finding marked *not built* waits for a part that does not exist yet.

Severity is *serious* (a binding row or the main function fails), *moderate* (a figure loses
margin or a check cannot see a fault) or *minor*.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - At ss_m20C_1v70 with a full-scale 95 MHz input, the hold nodes hold about 0.5 pF and 0.78 pF,
       so the switch's 40 to 45 fC of channel charge leaves a signal-dependent held error and HD3
       near -35 dBc.
     - serious
     - Net charge left on each hold node at the aperture is budgeted at 5 fC. Each bootstrapped
       switch has a compensation capacitor driven by the delayed hold clock.
     - The thd bench at every corner, and the switch bench at every corner, which prints the
       pedestal and net charge at five DC levels under the clock generator. The net charge is still
       above 5 fC at the slow and fast corners (finding R7), so the budget stays open.
   * - O2
     - With one pair for the signals and one for the taps, the latch input falls to about 0.55 V
       at the end comparators at ss_m20C_1v70, and codes 0 and 31 go missing.
     - serious
     - Cross-connected pairs (vinp against tap k, vinn against tap 32-k), each with its own
       clocked tail, and a latch input type chosen for the common mode that results.
     - The slice bench at taps 31/1 and the ramp bench (missing_codes) at every corner.
   * - O3
     - The switch pedestal moves the hold nodes about 55 mV below the taps, which scales every
       threshold with separate signal and reference pairs.
     - serious
     - The cross-connected pairs are balanced at each threshold, so a common-mode step moves no
       threshold to first order. The slice bench samples through a bootstrapped switch under the
       array's hold capacitance at taps 31/1, 24/8 and 16/16.
     - The slice bench. model_agreement is not built (the model does not exist yet).
   * - O4
     - Noiseless transients give one integer code a DC level, so a trim by two codes leaves up to
       0.9 LSB of span error.
     - serious
     - See L2.
     - See L2.
   * - O5
     - A wake level near full scale reads within 1 LSB while the ladder is still far from settled,
       so wake_ns shows only the reset and the latency.
     - serious
     - See L1.
     - See L1.
   * - L1
     - Same as O5.
     - serious
     - The wake bench holds the input at +13.5 and -13.5 LSB, where a span short of 90% reads 2
       codes off, and takes the later time.
     - The wake bench at every corner, and one run with every tap's capacitance doubled
       (``make wake-check``) at tt_27C_1v80, which moved wake_ns from 31.3 to 66.3 ns
       (schematic).
   * - L2
     - Span errors of +0.1 and +1.4 LSB give the same two noiseless readings.
     - serious
     - Two DC levels at -15 and +15 LSB with a repeatable 0.5 LSB rms dither, 32 codes averaged at
       each, the code picked from the measured T31 - T1 and the measurement repeated at the chosen
       code. The span bench and the model call the same routine.
     - The span bench at every corner, and the trim tests on an ideal quantiser (T31 at 15.3 LSB
       moves the code by one step).
   * - L3
     - With the original pairs at 1.7 V, comparators 1 to 3 and 29 to 31 have both pairs fully
       switched, so their outputs stop depending on the input.
     - serious
     - The cross-connected pairs of O2, and vos_mv judged at taps 31/1.
     - The slice bench (vos_mv at taps 31/1, 40 mismatch samples) and the ramp bench.
   * - L4
     - A pre phase made from the rising clock edge rises after lat, so the planned timing fault
       moved neither the THD nor the model.
     - moderate
     - The fault that must move the model is a boost capacitor's bottom plate tied to vssa.
     - Not built: the model and that fault come later.
   * - L5
     - Swapping the two halves of a common-centroid device gives the same netlist after netgen
       merges parallel devices, so LVS could not see the planned layout fault.
     - moderate
     - The layout fault is one finger with its drain on the other branch.
     - The fault comparator_finger_drain of the comparator's own configuration, caught by lvs.
   * - B1
     - The pedestal with separate pairs scales thresholds by 1.21, beyond the trim's reach.
     - serious
     - The cross-connected pairs of O2, trim code 8 centred on the typical corner's whole-circuit
       T31 - T1, and a trim range covering the spread over corners with a step to spare.
     - The span bench at every corner.
   * - B2
     - Same as O5.
     - serious
     - See L1.
     - See L1.
   * - B3
     - Same as O4.
     - serious
     - See L2.
     - See L2.
   * - B4
     - Taps of about 3.7 pF drain through the open ladder with a time constant of about 81 ns, so an
       average taken 200 to 250 ns after pd reads 16 to 40 uA.
     - serious
     - The sleep bench averages only after five open-ladder time constants and at least 200 ns, and
       prints the window it used (window_start_ns).
     - The sleep bench at ff_85C_1v90.
   * - B5
     - With the logic as kit transistors the whole circuit costs about 7 s a cycle, and CI would need
       about 305 CPU-minutes.
     - serious
     - The logic runs as RTL through d_cosim with xtrtol = 7 in every bench but sine and sleep,
       where it runs as kit cells (the sine record as four transients of one ngspice session, the
       sleep deck with steps up to 1 ns), the ramp steps 0.25 LSB a sample, the wake bench times
       the wake-up against a short settled reference, the span's final T1 and T31 come from one
       search inside a transient, and the model uses short block runs. The whole CI at commit
       599478a, with the logic as RTL everywhere, took about 88 minutes on 8 cores and 423
       core-minutes; the logic as kit cells adds about 40 core-minutes to the sine bench and 4 to
       the sleep deck. About 500 whole-circuit cycles a corner at about 7.7 s a cycle, and about
       65 s of subcircuit expansion a run, set a floor of about 270 core-minutes before the slice
       runs. Looser solver settings moved the held samples by 5.8 to 6.4 mV against a
       reltol = 1e-4 reference (1.4 mV at the CI settings), so they were not taken. The budgets
       are out of reach with the specification's records and stay open.
     - The CI log, which prints each bench's time from ngspice's own elapsed time and the total
       simulated core-minutes.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A ladder charging from refn settles first at its ends, so wake levels near full scale pass
       while codes near mid-scale are still more than 1 LSB off, and tap 16's common mode is still
       far from its final value.
     - serious
     - The wake bench visits five levels in turn (+13.5, +8.5, +0.5, -8.5 and -13.5 LSB), prints the
       wake time of each and takes the latest as wake_ns. WAKE_CYCLES is set from it.
     - The wake bench at every corner.
   * - S2
     - With references 0.4 V apart, the series resistance left at the widest trim code is about
       45 ohm, less than the two 25 ohm reference sources alone, so a corner more than about 2 LSB
       short cannot be trimmed.
     - serious
     - The references are 1.25 V and 0.75 V, and the end resistors are sized with every series
       resistance budgeted at the widest code at the slow corners.
     - The span bench at every corner, and the ladder unit bench (span_lsb at every code).
   * - S3
     - A span 3 LSB short puts T31 1.5 LSB above the +15 LSB level, so the dithered codes read all
       31 and the trim cannot tell how far to move.
     - serious
     - The trim starts at the widest-span code, where both levels fall inside the code range, and
       repeats until the chosen code stops changing.
     - The trim tests with spans at both ends of the range, and the span bench.

Review of the first circuit
---------------------------

The first circuit was reviewed as it landed, on its own CI run and on short runs beside it. All
figures in this table are from the schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - When lat rises, the StrongARM's tail drags the high preamp output of each saturated slice
       down by up to 0.3 V, and that reaches the opposite hold node through the input device's
       Cgd. hp - hn moved by 11 mV at tt_27C_1v80 and 22 mV at ff_85C_1v90 at +15 LSB within
       0.15 ns of the lat edge, so the held-sample THD depended on the instant it was read.
     - serious
     - MIM cross caps from each hold node to the opposite preamp output (1.3 x 1.3 um) with
       same-side caps (1 x 1 um), a difference of about the input device's Cgd, and StrongARM
       inputs halved to 2/0.3 um. On the whole array with DC inputs at +-15 LSB the kick fell to
       1.4 mV at tt_27C_1v80, 3.1 mV at ss_m20C_1v70, 4.5 mV at ss_85C_1v70 and 5.6 mV at
       ff_85C_1v90. Five cuts are recorded in the design failures. The 3 mV target is missed at
       the last two corners and stays open.
     - The thd bench at every corner prints kick_mv and thd_late_dbc, held by the project's rows
       kick, held_thd_target and held_thd_late.
   * - R2
     - A comparator stuck at 0 or 1 saturates the slice search, every sample reads the same and
       the sigma over 40 samples is near 0, inside the limit.
     - serious
     - The slice deck counts each kind of decision of 31/1 and measures vos_mv only when both
       occurred, so a saturated search prints no offset and the row fails.
     - One run at tt_27C_1v80 (seed 3) of the slice deck on a copy whose StrongARM tail gate sat
       on vssa: "measure vos_mv failed", no figure.
   * - R3
     - The slice bench took its taps from ideal sources behind 300 ohm, drove taps 31 and 1 with
       one gate each, and left the other slices' drains on vdda, so the kick on the judged taps
       and on the hold nodes was low.
     - moderate
     - The slice bench now has nwf_ladder at the middle trim code behind the 25 ohm references,
       with nwf_powerdown. The partners of the judged slices (1 and 8) and the other slices'
       preamps, with their loads and neutralisation caps, load the hold nodes and every tap,
       written device by device (in runs of up to four with m) by tools/make_levels.py. The other
       slices' latches are left out to keep a mismatch run within about 30 s, so the latch kick of
       the other slices is not in this bench. It is in the thd bench.
     - The slice bench at every corner.
   * - R4
     - tau_ps came from a residue of about 0.1 mV of either sign, over a 20 to 200 mV window that
       includes the StrongARM's common-mode discharge, with steps up to 100 ps. Two samples gave
       29.7 and 60.5 ps.
     - moderate
     - The last sample sits 0.3 mV above the found threshold (the search resolves 0.125 mV), the
       step is held to 10 ps by a pulse grid over the regeneration, and a post script fits tau to
       ln(setb - resetb) from 200 to 800 mV, only where the two octaves agree within 15%. With
       the 10 ps grid, tau differed from a 5 ps grid by 0.3%. The 40 mismatch samples at
       tt_27C_1v80 (schematic) gave 33.4 to 42.8 ps, within 14% of their mean of 37.5 ps.
     - The slice bench with its post script, and the measurement's tests.
   * - R5
     - The logic's reset did not assert through d_cosim when pd was high from the start, so valid
       never rose in the wake bench, and valid and the wake counter stayed unknown.
     - serious
     - pd was bit 32 of one 33-bit vector, and ngspice's Icarus interface keeps each port in one
       32-bit word, so pd never reached the logic. The co-simulation wrapper now has three ports
       (pd, clk, therm), and delays pd by 1 ps so that a pd high from time zero still gives the
       asynchronous set its edge. The logic's input bridge also has one threshold at half the
       supply, because a clock edge through its unknown band clocked the logic twice. The wake
       bench fails when valid never rises, reads unknown or falls again, and prints valid_ns.
       WAKE_CYCLES is 9, one clock after the slowest wake-up: valid rises 56.3 ns after pd falls
       at tt_27C_1v80 and ss_m20C_1v70, where the codes settle at 31.3 and 51.3 ns (schematic).
     - The wake bench at every corner, held by the project's rows valid_time (at most 100 ns) and
       valid_order (valid_ns no earlier than wake_ns).
   * - R6
     - Noise, stability and start-up had no figure.
     - moderate
     - The preamp's input-referred noise from .noise (pre held on, latch in reset, sparse solver,
       integrated to 1 GHz) is 0.47 to 0.69 mV rms at 16/16 and 0.80 to 1.06 mV rms at 31/1 over
       the four corners, an estimate (``make noise``). The latch's share, its input pair's
       thermal noise over a 100 ps integration referred through the preamp gain of about 4.7, is
       about 0.1 mV rms, a hand estimate. kT/C of the hold node pair (about 1.2 pF a node) is 76
       to 91 uV rms. The design has no feedback amplifier and no self-biased block, so it has no
       stability or start-up row.
     - The noise deck, run outside CI.
   * - R7
     - The Vgs limiter reached 1.953 and 1.967 V, and the net charge on a hold node 9.7 and
       15.7 fC, in a unit bench with ideal clocks that CI never ran.
     - serious
     - The switch bench runs the switches under nwf_clkgen, the array's preamps and the ladder at
       every corner, with full-scale steps between samples. It reads the stress from the second
       level on, and the net charge from the pedestal just before lat and the hold capacitance
       measured by a 6 fC probe.
     - The switch bench at every corner, held by the project's rows switch_stress and
       switch_charge.
   * - R8
     - comparator_unit.sp preset its results before measuring, bootstrap_unit.sp carried results
       across its level loop, and tools/kit.py did not fail on a failed measure.
     - moderate
     - The presets are gone, the level loop removes its measures after each level, and a failed
       measure fails the run.
     - Both unit benches at tt_27C_1v80, and the crossed-corner runs.

Accuracy of the figures
-----------------------

Each figure was run once at the CI settings and once with a tighter tolerance (reltol = 1e-4, or
trtol = 1 for the decks with logic), at tt_27C_1v80 on the schematic (pd_current_ua at
ff_85C_1v90, where it is judged). The logic decks run with xtrtol = 7 in CI, which gave all 133
codes of the ramp identical to trtol = 1.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Figure
     - CI settings
     - Tighter
   * - thd.thd_dbc
     - -48.58 dBc
     - -47.72 dBc
   * - thd.kick_mv
     - 1.84 mV
     - 1.91 mV
   * - thd.thd_late_dbc
     - -49.24 dBc
     - -48.07 dBc
   * - wake.wake_ns, wake.valid_ns
     - 31.3, 61.3 ns
     - 31.3, 61.3 ns
   * - span.span_error_lsb (search at code 7)
     - -0.198 LSB
     - -0.260 LSB
   * - sine.sndr_db, sine.power_mw
     - 30.20 dB, 8.057 mW
     - 30.40 dB, 8.064 mW
   * - ramp.missing_codes
     - 0
     - 0
   * - sleep.pd_current_ua
     - 9.457 uA
     - 9.769 uA
   * - slice.tau_ps (10 ps and 5 ps grid)
     - 32.78 ps
     - 32.69 ps

tt_27C_1v80 is also the slowest corner to simulate: a 10-cycle run without the logic took 1804
accepted timepoints there against 1777, 1674 and 1526 at ff_85C_1v90, ss_m20C_1v70 and ss_85C_1v70.
The valid_ns of this table is from WAKE_CYCLES = 10, before it was set to 9. The THD moves by about
1 dB and the span error by 0.06 LSB, which sets how much margin those rows need.

The held samples of a ten-sample segment of the thd bench at tt_27C_1v80 (extracted comparator and
switch, run outside CI at commit 44cf838) lie within 1.4 mV of the same segment at
reltol = 1e-4. Looser settings were tried for run time on the same segment: chgtol = 1e-13 moved
them by up to 6.4 mV and reltol = 2e-3 by up to 5.8 mV, so the CI settings stay.

The sine and sleep benches run the logic as kit cells, with no XSPICE device, so ngspice keeps its
usual trtol = 7 there. The sleep deck lets the step grow to 1 ns: at ff_85C_1v90 (extracted
comparator and switch) it gave 9.651 uA, against 9.618 uA with steps of at most 100 ps and
9.627 uA with reltol = 1e-4 as well. The sine bench splits its record into runs that each start
with four warm-up cycles. With the logic as RTL, four such runs gave the same 64 codes and SNDR as
the single run of the CI at commit 599478a (31.251 dB) and power within 0.01% (8.4811 against
8.4803 mW); with the logic as kit cells, four and six runs gave the same codes (31.628 dB) and
power within 0.1% (8.8330 and 8.8423 mW). Against the RTL, the kit cells changed two of the 64
codes by one, in both splits. All of these were signoff sim runs on trial configurations
outside CI, the sine runs at tt_27C_1v80 and the sleep runs at ff_85C_1v90.

The sine bench now runs its four transients of 16 codes in one ngspice session, and each
transient after the first sets its sine's phase with alter. With the logic as kit cells at
tt_27C_1v80 on the extracted cells (signoff sim, outside CI), the session gave exactly the
measures of four fresh runs of the same transients on the same header and netlist: all 64 codes,
each transient's power to the seven digits that ngspice prints, and 11089 accepted and 3618
rejected timepoints in both. Both gave 8.8330 mW, 31.628 dB and -37.115 dBc. The six runs of the
previous split gave the same codes and 8.8423 mW.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Sine record at tt_27C_1v80
     - Cycles
     - Accepted timepoints
     - Elapsed
     - Longest run
   * - Four transients in one session
     - 84
     - 11089
     - 1657 s
     - 433 s (one transient)
   * - Four fresh runs
     - 84
     - 11089
     - 1671 s
     - 447 s
   * - Six fresh runs (previous split)
     - 94
     - 12538
     - 1828 s
     - 314 s

The times are ngspice's own, its elapsed time for a run and its analysis time for a transient of
the session, with every core of the machine busy. Parsing and subcircuit expansion took about 20 s
a run, so most of the saving comes from the ten warm-up and trailing cycles that the six runs add.

Accuracy of the 40-sample thd record
------------------------------------

The thd deck (40 samples at 95.0 MHz, two transients of one session) was run at each corner with
``signoff sim signoff/natwakeflash.toml thd`` at three relative tolerances, on the extracted
comparator (its dummies drawn as bare poly) and switch, at commit c39bb99. The runs at 2e-4 used
the same circuit and control lines from the bench's earlier Python form, whose figures at 1e-4
were identical to the deck's to every printed digit. CI runs the deck at reltol = 1e-4.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Corner
     - Figure
     - reltol = 2e-4
     - reltol = 1e-4 (CI)
     - reltol = 5e-5
   * - tt_27C_1v80
     - thd_dbc, kick_mv
     - -48.835 dBc, 3.338 mV
     - -48.944 dBc, 3.329 mV
     - -48.826 dBc, 3.366 mV
   * - ss_m20C_1v70
     - thd_dbc, kick_mv
     - -41.043 dBc, 5.279 mV
     - -41.294 dBc, 5.224 mV
     - -41.078 dBc, 5.234 mV
   * - ss_85C_1v70
     - thd_dbc, kick_mv
     - -44.442 dBc, 6.828 mV
     - -44.466 dBc, 6.851 mV
     - -44.543 dBc, 6.850 mV
   * - ff_85C_1v90
     - thd_dbc, kick_mv
     - -57.546 dBc, 9.257 mV
     - -58.438 dBc, 9.233 mV
     - -58.437 dBc, 9.224 mV

With every core busy, the runs at 1e-4 took 1230 to 1321 s, against 1206 to 1256 s at 2e-4 and
1447 to 1543 s at 5e-5. The span search and the ramp were run once at ss_m20C_1v70 at the CI
settings and at reltol = 1e-4 (``python3 tools/accuracy.py ramp0 ramp1 ramp2 search5:-14.8:14.8
--corner ss_m20C_1v70``, same netlist, ramp at trim code 8, search at code 5). The search gave
T1 -14.855 and -14.902 LSB and T31 +14.847 and +14.894 LSB, a span error of -0.298 and -0.205 LSB,
so the span error is accurate to about 0.1 LSB there. The search was run first as a deck of its own and again as a transient of the span bench's pipe session, with the same figures to every printed digit. The ramp had no missing code at either
setting, and 4 of its 133 codes differ by one, each at a level within 0.25 LSB of a transition
(T3, T25, T29 and T31 move by one ramp step).

Review of the built macro
-------------------------

The built macro was reviewed once every binding row was met at the four corners, by reading its
netlists, benches, model and measurements and by rerunning the thd, wake, model and ramp benches at
their worst corners with diagnostic runs beside them. The plan as changed after it was reviewed
once more by reading alone (findings P1 to P8). A finding marked *open* is not fixed yet and stands
in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The slice and positions benches load the hold nodes with the other slices' preamps only, so
       28 to 30 StrongARMs never fire there. Inside the whole extracted array, slice 31/1 reads
       +14.72 mV at ss_m20C_1v70 against +6.27 mV on the light load, and the model's span is 0.36
       to 0.48 LSB narrower than the transistors'.
     - serious
     - *Open.* The model's threshold runs move into the whole array, and the thd bench prints the
       hold nodes' common-mode move over the kick window (cm_kick_mv, printed since the 40-sample
       record).
     - Not covered yet.
   * - V2
     - The ramp steps 0.25 LSB and places each transition midway, so model_error_lsb reads only
       multiples of 0.25 LSB and 0.50 passes any true gap from 0.25 to 0.75 LSB.
     - serious
     - *Open.* Transitions of the model from a fine ramp, the transistors' refined where the coarse
       grid cannot decide, and the figure printed as an upper bound.
     - Not covered yet.
   * - V3
     - At ss_m20C_1v70 thd_dbc read -40.65 dBc against -40 dBc, and reltol = 1e-4 moved the
       aperture by 12.4 ps and a fit to the same samples by 0.77 dB.
     - serious
     - The thd record is 40 samples at exactly 95.0 MHz, and the deck runs at reltol = 1e-4.
       The same deck at reltol = 2e-4 and at reltol = 5e-5 gave thd_dbc within 0.12 dB of it at
       tt_27C_1v80 and ss_85C_1v70, but 0.25 and 0.22 dB away at ss_m20C_1v70 (-41.04 and
       -41.08 dBc against -41.29 dBc), and 2e-4 was 0.89 dB away at ff_85C_1v90, so the figure
       is accurate to about 0.25 dB at ss_m20C_1v70, well inside its 1.0 dB margin there. kick_mv
       moved by at most 0.06 mV.
     - The thd bench at every corner. The settings are recorded in the table of the held THD's
       accuracy below.
   * - V4
     - CI took 96 minutes on 8 cores and 511.5 core-minutes. The extracted nwf_comparator held 37
       MOS against 29 in its schematic, 4 of them dummies with every pin on vssa, and two dummy
       resistors with both ends on one net.
     - serious
     - The comparator's dummies are drawn as poly over no diffusion and as resistor bars without
       the poly resistor marker, so they form no device, and the extracted cell holds 33 MOS
       (its 4 two-finger input devices as 8). nwf_bootstrap has no dead device. The thd record,
       the span trim with its search and the sine record each run as one ngspice session.
     - signoff/nwf_comparator.toml and signoff/nwf_bootstrap.toml (DRC, LVS and the finger-drain
       fault), and the CI log, which prints each bench's core-minutes and the total. The whole CI on a clean clone at
       commit 85074bf took 58 minutes on 8 cores and printed 331.5 core-minutes of simulation,
       against 96 minutes and 511.5 core-minutes at commit 66682f2. The plan's 30 minutes and
       200 core-minutes stay open (ci_time).
   * - V5
     - The wake bench runs trim code 8 at every corner, not the code that each corner's trim picks.
     - moderate
     - *Open.*
     - Not covered yet.
   * - V6
     - The kick window ended at lat + 0.1 ns, but hp - hn peaks near lat + 0.3 ns (5.42 mV against
       4.94 mV at ss_m20C_1v70).
     - moderate
     - kick_mv is the largest move of hp - hn from 0.15 ns before lat to 0.3 ns after it, read at
       every timepoint in the window, not only at its ends.
     - The thd bench at every corner (row kick), and the measurement's test of a bump that settles
       back inside the window.
   * - V7
     - The datasheet's timing is the typical corner's.
     - moderate
     - *Open.*
     - Not covered yet.
   * - V8
     - comparator_decision.sp holds its inputs through ideal sources during the decision.
     - moderate
     - *Open.*
     - Not covered yet.
   * - V9
     - Every bench feeds the supplies ideally while vdda peaks at 17.8 mA, and the macro has no
       decoupling of its own.
     - moderate
     - *Open.*
     - Not covered yet.
   * - V10
     - The estimated loads on the hold, pre and lat lines are capacitance alone, and thermb2 has
       none.
     - moderate
     - *Open.*
     - Not covered yet.
   * - V11
     - The model's on-resistance comes from ideal 50 ps clocks and a fixed load, and its hold
       capacitance is one mean value.
     - moderate
     - *Open.*
     - Not covered yet.
   * - V12
     - Four measurement functions accept input that should fail (a missing transition, a
       non-integer code, a signal bin sharing a factor with the record length).
     - moderate
     - *Open.*
     - Not covered yet.
   * - V13
     - The model's SNDR is the lowest of 16 fixed seeds, while the lowest of 1024 dies at
       ss_m20C_1v70 is 0.13 dB lower.
     - moderate
     - *Open.*
     - Not covered yet.
   * - P1
     - A 40-sample record at tight settings as one run takes 15 to 19 minutes, and at N = 40 about
       30% of any non-periodic numerical error lands in the six THD bins.
     - serious
     - Three warm-up cycles, and the record as two transients of 20 samples in one session, the
       second with the sine's phase moved by alter. At tt_27C_1v80 the second transient's
       waveform (8379 timepoints of hp, hn and lat) was identical to a fresh run of the same deck
       with the sources at that phase. The tighter settings are shown at every corner (see V3).
     - The thd bench at every corner.
   * - P2
     - Two netlists draw the kit's mismatch in expansion order, so merging fingers or adding
       slices gives different dies, and two 40-sample sigmas differ by about 16%.
     - serious
     - Fingers stay separate devices and only dead devices left the netlist. The extracted comparator without its
       dead dummies draws different dies from the same seeds, so the 40-sample offset sigma
       moved from 4.33, 4.61, 4.82 and 4.60 mV to 4.55, 4.77, 5.18 and 4.96 mV at tt_27C_1v80,
       ss_m20C_1v70, ss_85C_1v70 and ff_85C_1v90 (CI at commits 66682f2 and 85074bf), within the
       spread of about 16% between two 40-sample estimates. The dummies carried no current, and
       the signal nets' capacitance to vssa changed by less than 0.3 fF.
     - The slice bench at every corner (offset_sigma).
   * - P3
     - The cost cuts do not pay for whole-array threshold runs and a search of every transition.
     - serious
     - *Open.* The sine record runs in one session with the logic as kit cells, and the trim starts
       from the code that the ladder's taps predict (see P6); the rest comes with V1 and V2.
     - The CI log.
   * - P4
     - The ladder power-down fault patches only the schematic, so it escapes once nwf_powerdown is
       drawn.
     - serious
     - *Open* until nwf_powerdown is drawn.
     - Not covered yet.
   * - P5
     - The sleep bench takes the ladder's R and C written into the deck and averages from 5 time
       constants, where 2.1 uA of the 9.65 uA is still drain current.
     - serious
     - *Open.*
     - Not covered yet.
   * - P6
     - alterparam acts only after reset, so a trim run in one session could repeat its first code
       unseen.
     - moderate
     - The span bench runs its trim passes and final search as transients of one ngspice session in
       pipe mode, and changes only sources between them by alter (the trim sources themselves, the
       pin sources and the search's sources), never a parameter. After each transient it prints
       and checks the trim pins' levels and the pass's code. At tt_27C_1v80 every reading, code
       and figure equalled those of separate runs. The trim starts at the code that the ladder's
       own taps put nearest 30 LSB, which read one or two codes fewer at every corner and chose
       the same code.
     - The span bench at every corner, which prints each pass's code and trim pin levels.
   * - P7
     - Decoupling adds no modelled gate leakage, and 1 ohm with 1 nH resonates with Q of only 2.5
       to 3.
     - moderate
     - *Open* until the decoupling and supply network are built.
     - Not covered yet.
   * - P8
     - A 60 ps edge at every clock load, and the logic's 60 ps clock transition in its constraints,
       contradict sizing each driver for its load.
     - moderate
     - *Open.*
     - Not covered yet.
   * - W1
     - After the review, valid rose at the 15th rising edge of clk when pd fell while clk was high,
       against the documented 16th.
     - minor
     - The documents give both edges.
     - None. The wake bench releases pd while clk is low.
