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
     - The thd bench at every corner, and the pedestal print of the bootstrap unit bench at three
       DC levels (pedestal_lo_mv, pedestal_mid_mv, pedestal_hi_mv). The net charge is still above
       5 fC at the slow and fast corners, so the budget stays open.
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
     - The wake bench at every corner. The run with every tap's capacitance doubled
       (``make wake-check``), which must report a longer wake_ns, is written but has not been
       run yet.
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
     - Not built: the layouts come later.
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
     - The logic runs as RTL through d_cosim, the ramp steps 0.25 LSB a sample, and the model will
       use short block runs.
     - The CI log, which prints each bench's time.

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
