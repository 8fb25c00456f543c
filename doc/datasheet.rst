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
     - high once codes are within 1 LSB of settled after a wake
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
     - at the 12th rising edge of clk after pd falls (WAKE_CYCLES = 9)

The logic runs on the clock that the macro's own clock generator gates with pd, so it sees the same
clock edges as the comparators. Sample dout with a flip-flop on the rising edge of clk; the logic's
timing closes at 200 MHz with 1.0 ns left for your flip-flop and its wiring.

Powering down and waking
------------------------

While pd is high the macro blocks clk at its first gate, so no internal node toggles even with your
clock running. The switches are off, the StrongARMs rest in reset, the logic is held in reset, and
the ladder's top end is open, so every tap drains to refn. pd is asynchronous and may rise or fall
at any point of the clock.

When pd falls, the clock passes at once. The ladder recharges from refp through the trim
resistors, and the boost capacitors charge on the first track phases. The logic leaves reset two
clocks after pd falls and raises valid nine clocks later, one clock after the slowest corner's
wake-up. Discard codes while valid is low.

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
