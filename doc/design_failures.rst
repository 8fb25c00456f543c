Design failures
===============

Each failure met while designing natwakeflash, with its cause and the fix taken. Figures are from
the schematic at the corner named.

Switches and clocks
-------------------

Overstress at the aperture
   The Vgs limiter of a bootstrapped switch saw 2.13 V from drain to source, because the node
   below it fell faster than the boosted gate. The limiter was widened to 32 um and the gate
   pull-down narrowed to 8 um. The limiter still overshoots 1.95 V briefly at ss_m20C_1v70
   (1.953 V) and ff_85C_1v90 (1.967 V) in the bootstrap unit bench, which stays open.

Input kick at the aperture
   The bottom plate of a boost capacitor was pulled to vssa while its switch was still on, which
   dipped the input pin by up to 80 mV and corrupted the held sample. The plate switch now runs on
   a delayed hold clock and the device that lifts the plate was made smaller.

Pedestal of tens of mV
   Channel charge gave a held pedestal of -17 to -40 mV. A MIM compensation capacitor of 30 fF on
   each hold node returns it.

Compensation after the latch started
   The compensation capacitors first switched on the delayed hold clock, 0.3 ns after the gates
   fell. In the slice bench the hold nodes were still 80 mV low in common mode when lat rose, and
   at taps 31/1 the unequal pair currents turned that into a 55 mV threshold shift. The
   compensation capacitors now have their own fast copy of trkb, and the shift fell to 5.7 mV.

Compensation that tracks only at typical
   The returned charge follows vdd and the capacitor corner while the channel charge follows the
   threshold voltage and temperature, so the net charge on a hold node is 9.7 fC at ss_m20C_1v70
   and 15.7 fC at ff_85C_1v90 against the 5 fC budget. This stays open for the next cut, which
   needs transistor dummies whose charge follows the process.

Leakage in power-down
   PMOS devices at L = 0.15 um leak 37 nA/um at ff_85C_1v90, and the clock generator drew
   16.7 uA asleep. Every PMOS that is off in power-down moved to L = 0.18 um.

A finger the model rejects
   A 3 um finger at L = 0.15 um gave "Pclm not positive" in BSIM4 at ff_85C_1v90. The device was
   drawn as 8 um in two fingers instead.

Clock generator over its power budget
   The plan gives the clock drivers and the bootstrap 1.5 mW at tt_27C_1v80. In its unit bench
   (benches/clkgen_unit.sp, schematic, bootstrap on its own supply) the clock generator alone draws
   1371 uA, 2.47 mW. Runs with the loads taken away one at a time gave 193 uA for the 0.5 pF on lat
   and 227 uA for the 0.6 pF on pre, close to C*V*f, and 936 uA with no load at all: the driver
   chains' own gate and drain capacitance and the delay lines take more than the whole budget. The
   chains are sized for the 60 ps edge budget at every load, and the slowest edge already takes
   59.4 ps at ss_85C_1v70 (56.5 ps at ss_m20C_1v70), so a smaller driver misses the edge budget.
   No resizing was tried for that reason; the budget stays open. With the logic as kit cells the
   macro draws 8.84 mW against the 8 mW design target and the 12 mW limit, and the clock
   generator's 0.97 mW over its budget is more than the whole excess.

Comparator
----------

Pedestal moves the end thresholds
   The cross-connected pairs cancel a common-mode step of the hold nodes only when the two pairs
   have equal gm. At taps 31/1 the switch tails carry 117 and 43 uA, so a pedestal moves the
   threshold by about 0.65 times itself. Degenerating the tails did not help, and tails gated by
   the opposite tap would have made the tail current depend on position. The pedestal is kept
   small in the switches instead, and the remaining shift scales T31 and T1 alike, which the span
   trim removes.

Latch memory
   A NAND SR latch loaded the two StrongARM outputs unequally, depending on the state it held,
   and a +0.1 LSB input was decided wrong. Output inverters now load both sides equally, followed
   by a NOR SR latch.

Kick on the hold nodes as the latches fire
   When lat rises the StrongARM tail pulls its source node down by about 0.8 V. In a saturated
   slice the latch input on the high preamp output is inverted, and its Cgs drags that output
   down by up to 0.3 V, which reaches the opposite hold node through the input device's Cgd.
   Summed over the saturated slices this moved hp - hn by 11 mV at tt_27C_1v80 and 22 mV at
   ff_85C_1v90 at +15 LSB, within 0.15 ns of the lat edge. Five cuts were simulated on the whole
   array with DC inputs from -15 to +15 LSB:

   * ideal capacitors from each hold node to the opposite preamp output, which cancel the input
     devices' Cgd: 2 fF left 3.3 mV at tt, but the smallest MIM (1 x 1 um, 2.6 fF) over-neutralises
     to -7 mV;
   * a dummy NMOS on lat with its gate on each preamp output: it injects before the tail node
     falls, so the kick stayed at 10 to 12 mV;
   * NMOS cascodes with their gates on vdda between the pairs and the loads: the sign reversed and
     6 to 10 mV remained;
   * MIM cross caps of 1.3 x 1.3 um with same-side caps of 1 x 1 um, a difference of about 1.6 fF:
     1.0 mV at tt, 2.6 mV at ss_m20C_1v70, 5.3 mV at ss_85C_1v70 and 7.3 mV at ff_85C_1v90;
   * the same caps with the StrongARM inputs halved to 2/0.3, which halves the kick at its source:
     1.4, 3.1, 4.5 and 5.6 mV at those corners.

   The last cut is in the comparator. It misses the 3 mV design target at ss_85C_1v70 and
   ff_85C_1v90, because the MIM's own corner (high capacitance at ss, low at ff) moves against
   the input devices' Cgd, and that stays open.

Ladder
------

Trim step twice too large
   The first bit weights were set for a step of 0.5 LSB in t31 - t1, but T31 - T1 is twice that.
   The weights were halved.

No model for very wide PMOS
   A PMOS of 2400 um gave "could not find a valid modelname". The wide trim switches are split into
   devices of at most 600 um.

No series budget left for the power-down switch
   With the first trim weights the power-down switch had a negative share of the series budget. A
   fixed half-unit resistor was added at each end.

Trim code 8 off centre
   Code 8 was set on the ladder alone at the typical corner. With the extracted comparators at
   tt_27C_1v80 the span search (benches/span.py at one code) gave T31 - T1 0.70 LSB wide at code 8
   and 0.15 LSB wide at code 7, a step of 0.55 LSB, because the comparators at the ends add
   systematic offset at taps 31/1. The fixed resistor at each end grew from U/2 to U/2 + U/5, and
   code 8 then read -0.09 LSB at tt_27C_1v80 in the same search.

Benches
-------

Run time of the whole circuit
   A transient of the whole circuit with a 5 ps step ran at 6 s a nanosecond. ngspice takes the
   step as the largest time step, so the benches now give 100 ps and let the truncation error set
   the step, and use the KLU solver. A looser truncation tolerance (trtol = 20) was tried and
   rejected, because it moved the held-sample THD by 7 dB.

Searches that ran twice
   Decks with both a .tran line and a `run` in their control block ran the transient twice. The
   control blocks now only set the thread count.

Offset sigma doubled in the new slice bench
   The slice bench drives the taps from nwf_ladder and loads the hold nodes with the array's
   preamps, and in it the extracted slice missed the 6 mV limit at ss_85C_1v70 (6.50 mV) and
   ff_85C_1v90 (6.21 mV). Runs of the schematic slice at ss_85C_1v70 (tools/simulate.py with
   --mismatch, 12 to 16 seeds each) with mismatch left on one group of devices at a time gave
   about 4.6 mV from the preamp input pairs, 3.8 mV from the StrongARM inputs, 2.6 mV from the
   StrongARM NMOS cross pair (1/0.15) and 1.2 mV from the blocks around the slice, so the latch
   referred through a preamp gain near 3.7 was as large as the preamp itself. The kit's mismatch
   model also scales each finger's delvto by (0.035*7/w + 0.965)(0.001*56/(w*l) + 0.999), so the
   StrongARM inputs drawn as two 1 um fingers carried about 21% more sigma than one 2 um device
   (5.58 against 5.33 mV in the schematic slice, seeds 1 to 40). The cross pair became 2/0.3 and
   every latch NMOS is drawn as one 2 um finger, and the extracted slice's offset sigma at
   ss_85C_1v70 fell to 4.82 mV (signoff sim slice, 40 runs). Its latch tau at tt_27C_1v80 rose from
   54.0 to 77.5 ps (extracted, nominal devices) and the decision time at ss_m20C_1v70 from 1.086 to
   1.181 ns. A longer load resistor (50 um) raised the preamp gain and gave 5.07 mV, but the
   decision took 1.94 ns at ss_m20C_1v70, and wider StrongARM inputs (3/0.3) gave 5.02 mV at the
   cost of half as much kick again, so neither was taken.

Span search stopped by its own check
   The span bench compares the analog accumulator of its in-transient search with the level its
   decisions give. At ss_85C_1v70 they differed by 0.0023 LSB, against an allowance of a tenth of
   the last step (0.0008 LSB), and the bench stopped without a figure. The accumulator integrates
   each step, so it may drift by a small part of the last step; the allowance is now half of it
   (0.0039 LSB), still far inside the 0.02 LSB that the span error is resolved to.

KLU stalls on the slice bench
   With a fourth comparator in the slice deck, KLU took about 30 Newton iterations a timepoint
   (16,000 for 5 ns) where the sparse solver took 4. The slice bench uses the sparse solver.

Multiplier on a comparator instance
   ngspice applies m on an instance of nwf_comparator to none of the kit devices inside it (the
   supply current of m = 8 equalled one slice), so grouped slices in the benches loaded the hold
   nodes with an eighth of their capacitance. The grouped preamps of the slice bench are now
   written device by device, each kit device with its own m, which ngspice does apply.

Conditional netlist lines break the kit
   A .if block on MC_MM_SWITCH in the slice deck made every parameter of the kit's models
   undefined, so the slice bench keeps one netlist for nominal and mismatch runs.

Search state lost between runs
   A bisection kept in control-language vectors lost them at each new transient, because vectors
   belong to the plot that was current. The slice bench now finds each threshold by a successive
   approximation inside one transient instead, which also saves an operating point a step.

Logic reset missed in co-simulation
   In the wake bench pd is high from the operating point, and the logic's reset never asserted
   through d_cosim, so valid stayed unknown. The codes still read right, because an unknown reset
   takes the register's else branch in simulation, but that hides the reset synchroniser's two
   clocks from wake_ns, which can therefore read up to 10 ns short. A 300 ps low pulse on pd at
   1 ns did not bring the reset either. The logic alone resets as designed in Icarus. This stays
   open until the logic bench and its reset test exist.

Slice search lost under the boost-plate fault
   The model's slice runs first sampled the input only through the switches. With one boost
   capacitor's plate on vssa the positive switch cannot bring hp near tap 31, so the search of
   slice 31/1 saturated at tt_27C_1v80 in a 128 mV window and again in a 2 V one, and the model
   bench printed no figure. When a search saturates, the slices are now searched again with their
   hold nodes also driven through 75 ohm, and the switch's failure reaches the model through its
   on-resistance and held-error runs. Driving through 75 ohm is not the first choice, because it
   put slice 31/1 6.5 mV higher than sampling through the switches on the schematic at
   tt_27C_1v80 (+5.34 against -1.22 mV), since the latch's kick on the hold nodes is then absorbed.

Wake level on a transition
   With code 8 centred on the typical corner, the span at code 8 is about 1.6 LSB wide at
   ss_m20C_1v70, which puts the wake bench's +13.5 and -13.5 LSB levels on transitions. In the CI
   run at commit 599478a the settled reference read 28 and 29 in turn at +13.5 LSB, and the bench
   stopped. A level may now settle at two neighbouring codes, and a wake-up code must then lie
   within 1 LSB of both. At ss_m20C_1v70 the wake-up became 71.3 ns, set by the -13.5 LSB level,
   so valid, which rose at the 12th clock edge after pd (56.3 ns), came 15 ns before the codes
   settled. WAKE_CYCLES rose from 9 to 13, and valid now rises at 76.3 ns, 5 ns after the slowest
   wake-up (signoff sim wake at ss_m20C_1v70).

Logic as kit cells over the run budget
   The synthesised logic is about 2200 kit transistors, twice the analog macro's. With it in
   place of the RTL a cycle of the sine record cost about 29 s at tt_27C_1v80 against about 11 s,
   so the 64-code record in one run would take over 30 minutes, and the sleep deck took 12.3
   minutes at ff_85C_1v90 with other runs sharing the machine (signoff sim on a trial
   configuration). ngspice's device bypass (.option bypass=1) cut the time by about a fifth but
   moved pd_current_ua from 9.651 to 10.224 uA, so it was not taken. The sine bench then ran the
   record as six runs of 10 or 11 codes, each after its own four warm-up cycles, which with the
   RTL gave the same SNDR as one run (31.251 dB) and power within 0.01% (8.4811 against
   8.4803 mW). It now runs four transients of 16 codes in one ngspice session, each under
   450 s with the machine fully loaded, with the same codes and power as fresh runs of the same
   transients (Second review in the design review). The sleep deck lets the step grow to 1 ns,
   because asleep only the host's clock edges need short steps: 3238 timepoints against 5414,
   and 9.651 uA against 9.618 uA with steps of at most 100 ps and 9.627 uA with reltol = 1e-4
   as well.

Trim passes over the run budget
   A trim pass reads both dithered levels, 32 samples each, in one run of 67 cycles. In the whole
   CI at commit 66682f2, with every core busy, such runs took 563 to 657 s, over the 10-minute
   budget a run. The span bench now reads at most 32 levels a run, each run after its own three
   warm-up cycles, and its runs took at most 343 s with four corners running at once (signoff
   sim at each corner). The trim chose the same code at every corner, and the final search gave
   the same span error at tt_27C_1v80, ss_85C_1v70 and ff_85C_1v90 (-0.084, +0.215 and
   -0.080 LSB). At ss_m20C_1v70 the trim's reading at code 5 moved from -0.269 to -0.232 LSB,
   because the second level now has its own warm-up, and the final search, which starts from that
   reading, gave -0.349 against -0.339 LSB.

Span bench parsing the core for every run
   The span bench ran each trim run and its final search as a deck of its own, so ngspice parsed
   and expanded the core seven to nine times a corner. They now run as transients of one ngspice
   session in pipe mode, and only sources change between them, by alter (the trim sources, the
   pin sources and the search's own sources). The search's accumulator drives the pins through
   two controlled sources in series with the pin sources, and holds 0 V through the trim runs. A
   source with a DC value takes its operating point from it, so each pin source's DC value is set
   to its PWL's first value. At tt_27C_1v80 (signoff sim) every trim reading, the trim code, T1,
   T31 and the span error equalled those of separate runs. The thermometer outputs at the read
   instants differed by at most 1 uV, and the timepoints of a run by at most 2 in about 4900.
   Parsing, expansion and setup took only 7 to 9 s a run under signoff sim (elapsed less
   transient time), so the session alone saves about 50 s a corner.

   The trim now also starts at the code whose ladder taps alone give T31 - T1 nearest 30 LSB, from
   one run of the ladder and power-down block at one operating point a code (under a second). The
   end comparators widen the whole circuit's span by 0.6 to 2.7 LSB over the corners, so that code
   lies one to five codes above the one chosen. From it the trim read fewer codes and chose the
   same one (tt_27C_1v80 from signoff sim of both benches, the other corners from one session
   that ran the trim from both starts on the same models and netlist):

   ============  ====================  =======================  ===========
   corner        codes from code 15    codes from the ladder    code chosen
   ============  ====================  =======================  ===========
   tt_27C_1v80   15, 7, 8              9, 8                     8
   ss_m20C_1v70  15, 4, 5, 6           10, 5                    5
   ss_85C_1v70   15, 4, 5, 6           10, 5, 6                 6
   ff_85C_1v90   15, 7, 8              9, 8                     8
   ============  ====================  =======================  ===========

   With both changes the bench took 1076 s at tt_27C_1v80 (signoff sim), and 1013, 1296 and
   1020 s at ss_m20C_1v70, ss_85C_1v70 and ff_85C_1v90 on the same models and netlist, with every
   core of the machine busy. No transient took more than 242 s, and the span errors were those of
   the separate runs (-0.084, -0.349, +0.215 and -0.080 LSB).

Held THD inside the solver's error
   At ss_m20C_1v70 the 128-sample thd record read -40.65 dBc against the -40 dBc limit, and the
   same samples at reltol = 1e-4 moved by up to 5.0 mV, which is 0.77 dB of THD. The record is now
   40 samples of exactly 95.0 MHz in two transients of one session. At reltol = 2e-4 it still
   differed from reltol = 1e-4 by 0.25 dB at ss_m20C_1v70 and 0.89 dB at ff_85C_1v90, where the
   distortion is lowest and the solver's own error weighs most (signoff sim of the thd bench at
   each corner, extracted comparator and switch), so the deck runs at reltol = 1e-4, which cost
   about 12% more time than 2e-4 with every core busy.

Logic and trim
--------------

Half-cycle path from the capture to dout
   After the stock flow for sky130hd the logic missed setup by 0.664 ns at ss_100C_1v60 with a
   5% derate (benches/flow.py). The path ran from the falling-edge capture through bubble
   correction and the encoder to dout in half a period. Keeping wide OR, majority and stacked
   cells out of synthesis moved it only from -1.19 to -0.66 ns. The majority of three now acts
   on therm ahead of the capture, in the time between the slowest decision and the falling edge,
   and the flow met setup by 0.018 ns and hold by 0.168 ns with no routing violation. Raising
   WAKE_CYCLES from 9 to 13 changed only a counter constant, but the flow then missed setup by
   0.102 ns on the same path, so the margin left by a half-cycle encoder was within the flow's
   own scatter. The top of the corrected thermometer is now also found ahead of the capture, so
   only the encoder's OR trees sit in the half cycle, and the flow meets setup by 0.079 ns and
   hold by 0.104 ns (benches/flow.py). The margin is still small; an extra register stage with a
   second clock of latency, which the plan allows, would give a whole cycle.

Trim that stopped without a code
   On 1000 ideal-quantiser dies with uneven steps of 0.45 to 0.6 LSB and offsets drawn at 6 mV,
   the first trim routine stopped without a code on 20 dies and chose a code more than one step
   worse than the best on 7 (measure/trim.py at commit bbd3c4b, seed 7 of the population in
   tests). A level whose codes nearly all sit on the end code places no transition, and the mean
   code at a level places its transition well only within about half an LSB of it. The routine
   now steps such a level inward, reads a level once more on its transition when the span is
   within 2 LSB of 30, and takes the step per code from its own measurements. Every die of three
   populations of 1000 then gets a code within one step of its best.

