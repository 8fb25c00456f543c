Crossed corners
===============

The four locked corners pair slow transistors with high passives and cold or hot low supply, and
fast transistors with low passives and a hot high supply. The supply (1.7 to 1.9 V) and temperature
(-20 to 85 C) ranges also allow crossings that those corners leave out. Each block's unit bench was
run once at seven of them, outside CI, by ``python3 tools/crossed_corners.py``, which holds each
figure to the block budgets of the plan. All figures here are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 12 8 8 10 40

   * - Crossing
     - Process
     - Supply
     - Temp.
     - Passives
     - Purpose
   * - ss_m20C_1v90
     - ss
     - 1.9 V
     - -20 C
     - high
     - slow and cold at the high supply, the most boost with the slowest devices
   * - ff_85C_1v70
     - ff
     - 1.7 V
     - 85 C
     - low
     - fast and hot at the low supply
   * - ff_m20C_1v90
     - ff
     - 1.9 V
     - -20 C
     - low
     - fast and cold at the high supply
   * - ss_m20C_1v70_rclow
     - ss
     - 1.7 V
     - -20 C
     - low
     - slow transistors against fast passives
   * - ff_85C_1v90_rchigh
     - ff
     - 1.9 V
     - 85 C
     - high
     - fast transistors against slow passives
   * - sf_m20C_1v70
     - sf
     - 1.7 V
     - -20 C
     - typical
     - skewed NMOS and PMOS, cold
   * - fs_85C_1v70
     - fs
     - 1.7 V
     - 85 C
     - typical
     - skewed NMOS and PMOS, hot

Results
-------

The comparator (decisions at taps 31/1 and 16/16, decision time, preamp gain), the clock
generator (edges, lead of pre over the aperture), the ladder (tap kick, 90% span recovery) and the
power-down block (ladder current asleep) meet their budgets at every crossing. Only the
bootstrapped switches miss, in the unit bench with ideal clocks:

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Crossing
     - Missed
     - Worst figure
   * - fs_85C_1v70
     - on-resistance (25 ohm) at every level, net charge (5 fC)
     - 29.8 ohm at 1.175 V, 7.2 fC
   * - ss_m20C_1v70_rclow
     - on-resistance at the upper four levels
     - 28.9 ohm at 1.175 V
   * - ff_85C_1v70
     - on-resistance at the top two levels, net charge
     - 25.8 ohm, -11.3 fC
   * - ss_m20C_1v90
     - stress (1.95 V), net charge
     - 1.962 V, 19.9 fC
   * - ff_m20C_1v90
     - stress, net charge
     - 1.959 V, -18.2 fC
   * - ff_85C_1v90_rchigh
     - stress, net charge
     - 1.968 V, 10.7 fC

The unit bench reads the on-resistance 1 to 2 ns into the track phase, while the boosted gate can
still be rising at the slow corners, so its figures may read low. The on-resistance misses come
from a weak boost: a slow NMOS switch with a small boost capacitor
(low capacitance corner) or a slow NMOS at low supply. The net charge misses are the same
compensation that tracks only at the typical corner, which the switch bench shows at the locked
corners too. None of these was mended in this cut. They stand in the pending list that CI prints.
