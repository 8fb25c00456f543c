natwakeflash datasheet
======================

natwakeflash is a 5-bit, 200 MS/s flash ADC hard macro on SKY130 for the return channel of a
pulsed time-of-flight receiver. Two clock-bootstrapped NMOS switches sample the differential input
straight onto the gates of 31 comparators. Each comparator has a clocked preamplifier with two
cross-connected input pairs, a StrongARM latch and an SR latch, and compares the input with taps
k and 32 - k of a trimmed res_high_po ladder. Between laser shots you power the macro down, which
stops its clocks and opens its ladder, and it flags valid codes a fixed number of clocks after you
wake it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vinp, vinn
     - input
     - 1.0 V common mode, +-350 mV differential full scale
     - signal, driven from 50 ohm on each pin
   * - refp, refn
     - input
     - 1.25 V and 0.75 V
     - ladder references from a buffer of 25 ohm or less
   * - clk
     - input
     - CMOS, 200 MHz
     - sampling clock; the input is sampled at its rising edge
   * - pd
     - input
     - CMOS, asynchronous
     - power-down while high; also resets the logic
   * - trim[3:0]
     - input
     - CMOS, static
     - span trim code, set in production
   * - dout[4:0]
     - output
     - CMOS
     - offset-binary code, registered on the rising edge of clk
   * - valid
     - output
     - CMOS
     - high from the 16th rising edge of clk after pd falls, or the 15th when pd falls while clk
       is high
   * - vdda, vssa
     - supply
     - 1.7 to 1.9 V
     - analog blocks and clock drivers
   * - vddd, vssd
     - supply
     - 1.7 to 1.9 V
     - logic

One LSB is 700 mV / 32 = 21.875 mV. Code k (1 to 31) is reached when vinp - vinn exceeds
(k - 16) LSB, so the ideal transitions T1 to T31 run from -15 to +15 LSB.

Timing
------

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - aperture (switches open)
     - about 0.1 ns after the rising edge of clk
   * - comparators decide
     - by 1.5 ns after the rising edge, at 0.1 LSB of overdrive
   * - thermometer captured, after a majority of three neighbours
     - falling edge of clk
   * - dout registered
     - next rising edge of clk, so the sample taken at edge n is on dout after edge n + 1
   * - valid after a wake
     - at the 16th rising edge of clk after pd falls, or the 15th when pd falls while clk is high
       (WAKE_CYCLES = 13)

The logic runs on the clock that the macro's own clock generator gates with pd, so it sees the same
clock edges as the comparators. Sample dout with a flip-flop on the rising edge of clk; the logic's
timing is constrained at 200 MHz with 1.0 ns left for your flip-flop and its wiring.

Powering down and waking
------------------------

While pd is high the macro blocks clk at its first gate, so no internal node toggles even with your
clock running. The switches are off, the StrongARMs rest in reset, the logic is held in reset, and
the ladder's top end is open, so every tap drains to refn. pd is asynchronous and may rise or fall
at any point of the clock. Asleep at ff_85C_1v90 the macro draws 9.65 uA from its supplies and
references once the ladder has drained, 0.026 uA of it the logic's leakage on vddd.

When pd falls, the clock passes at once. The ladder recharges from refp through the trim
resistors, and the boost capacitors charge on the first track phases. The logic leaves reset two
clocks after pd falls and raises valid thirteen clocks later, at the 16th rising edge of clk after
pd falls, or the 15th when pd falls while clk is high. In that case the clock gate passes the rest
of the high phase, and the logic counts it as a clock. With pd falling while clk is low, valid
rises one clock after the slowest corner's wake-up (see Performance). Discard codes while valid is
low.

Hold pd high while the supplies and references come up, and for at least 1 us after they are up,
so that the logic is reset and every tap starts from refn. The 1 us is twelve of the open ladder's
drain time constants of about 81 ns, the estimate for taps of 3.7 pF in the second review of
the plan (Design review, finding B4). valid counts clocks from the wake and does not detect
settling, so after a shorter hold, or with pd low during power-up, it can rise on codes that have
not settled.

Production trim
---------------

The span T31 - T1 is trimmed by trim[3:0], which sets equal resistors at both ends of the ladder,
so the taps stay centred on the references' common mode. Code 15 gives the widest span, and each
code step changes T31 - T1 by about 0.55 LSB at the typical corner. Code 8 is centred on the
typical corner.

Run the trim with two DC levels at -15 and +15 LSB, each with a repeatable dither of 0.5 LSB rms,
and average 32 codes at each. The routine in measure/trim.py does this with your own read
function:

#. Start at code 15, where both levels lie inside the code range.
#. Locate T1 and T31 from the mean codes. A level whose codes almost all sit on the end code steps
   1 LSB inward. Once the span is within 2 LSB of 30 LSB, a level more than 0.5 LSB from its
   transition is read once more on it.
#. Pick the code whose span is nearest 30 LSB, from the measured step per code once two codes are
   measured, and measure again there.
#. Stop when the choice falls on a code already measured, and keep the measured code nearest
   30 LSB.

On populations of 1000 ideal-quantiser dies with uneven steps and offsets drawn at 6 mV, every die
gets a code within one step of its best (tests/test_measure.py).

If you know the ladder's taps at the die's corner, you can start at the code whose tap span is
nearest 30 LSB instead (``start`` in measure/trim.py). The span bench does this, and at each
corner it reached the same code as a start at code 15 in one or two passes fewer.

Performance
-----------

Transistor figures come from the extracted comparator and bootstrapped switches with the ladder,
power-down block and clock generator from their schematics, in one whole CI run on a clean clone
at commit 85074bf (``signoff run signoff/natwakeflash.toml``). SNDR and power at tt_27C_1v80 and
the power-down current at ff_85C_1v90 run the logic as kit cells, its synthesised netlist; the
other benches run it as RTL. Model figures come from the real-number model with parameters from
its own block runs at each corner. The held-sample THD is read on 40 samples at exactly 95.0 MHz
and is accurate to about 0.25 dB at ss_m20C_1v70 (reltol = 1e-4 against 2e-4 and 5e-5).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_m20C_1v70
     - ss_85C_1v70
     - ff_85C_1v90
     - Source
   * - Comparator offset sigma, 40 runs
     - at most 6 mV
     - 4.55 mV
     - 4.77 mV
     - 5.18 mV
     - 4.96 mV
     - extracted
   * - Held-sample THD at 95.0 MHz
     - -40 dBc or better
     - -48.9 dBc
     - -41.3 dBc
     - -44.5 dBc
     - -58.4 dBc
     - extracted
   * - Wake-up
     - at most 100 ns
     - 41.3 ns
     - 71.3 ns
     - 51.3 ns
     - 31.3 ns
     - extracted
   * - Span error after trim, trim code
     - within 0.5 LSB
     - -0.10 LSB, 8
     - -0.36 LSB, 5
     - +0.22 LSB, 6
     - -0.08 LSB, 8
     - extracted
   * - Missing codes on a ramp
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - SNDR at 96.9 MHz
     - at least 26 dB
     - 31.63 dB
     -
     -
     -
     - extracted
   * - Power at 200 MS/s, references and logic included
     - at most 12 mW
     - 8.83 mW
     -
     -
     -
     - extracted
   * - Power-down current
     - at most 20 uA
     -
     -
     -
     - 9.65 uA
     - extracted
   * - SNDR at 99.6 MHz after trim, worst of 16 dies at 6 mV offset sigma
     - at least 26 dB
     - 26.90 dB
     - 26.57 dB
     - 26.68 dB
     - 26.76 dB
     - model
   * - SFDR, same record
     -
     - 39.2 dB
     - 37.8 dB
     - 38.3 dB
     - 37.5 dB
     - model
   * - ENOB, same record
     -
     - 4.18
     - 4.12
     - 4.14
     - 4.15
     - model
   * - Largest DNL and INL, code density
     -
     - 0.99, 0.94 LSB
     - 0.98, 0.93 LSB
     - 0.99, 0.92 LSB
     - 0.97, 0.94 LSB
     - model
   * - Dies within 0.5 LSB of span after trim, of 1000
     -
     - 99.0%
     - 99.4%
     - 99.0%
     - 98.6%
     - model
   * - Model against transistors, largest transition difference
     - at most 0.5 LSB
     - 0.00 LSB
     - 0.50 LSB
     - 0.50 LSB
     - 0.25 LSB
     - model and extracted

The logic passes its self-checking testbench around the model and its reset test with no failure
and no unknown output. After the stock OpenROAD flow for sky130hd (``python3 benches/flow.py``) it
meets setup by 0.079 ns at ss_100C_1v60 and hold by 0.104 ns at ff_n40C_1v95, with a 5% derate and
no routing violation.

.. image:: model_spectrum.png

.. image:: model_linearity.png

.. image:: model_transitions.png

.. image:: wake_codes.png

The two drawn cells, nwf_comparator (71.95 x 9.40 um) and nwf_bootstrap (51.95 x 50.28 um):

.. image:: nwf_comparator_layout.png

.. image:: nwf_bootstrap_layout.png

The plots are written by ``tools/plot_datasheet.py`` from the records of the CI run named above,
and the layouts by ``tools/render_layout.py``.

Not met yet
-----------

* The net charge left on a hold node at the aperture is 5.6 to 12.7 fC against the 5 fC budget,
  because the switches' charge compensation tracks only near the typical corner.
* The array's kick on the hold nodes, read up to 0.3 ns after lat rises, is 3.3 to 9.2 mV against
  the 3 mV design target, and the held-sample THD misses the -46 dBc design target at the slow
  corners while meeting the -40 dBc limit.
* The stretch targets are missed: wake-up within 50 ns at the slow corners and a latch time
  constant of 25 ps (77.3 ps at tt_27C_1v80).
* Power is 8.83 mW against the 8 mW design target (the 12 mW limit is met), because the clock
  generator's drivers, sized for 60 ps edges at the slow corners, draw about 1 mW more than their
  budget.

