Preamplifier bandwidth, fifth attempt
=====================================

The bias and the 4 um tail units of the fourth attempt are kept, and M1 moves to L = 0.2 um. At the
same width and current it has about 12 % more gm and a third less gate capacitance than at 0.3 um, but
its Vgs at slow_cold is about 30 mV higher. M1 is therefore made 60 um wide, the narrowest whose
source clears 0.178 V at slow_cold. The loop is then made stronger to bring the gain back down.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - device
     - size
     - current
   * - M1 pair, each
     - w=60u l=0.2u ng=24
     - 0.70 mA
   * - M2 pair, each
     - w=24u l=0.2u ng=10
     - 0.31 mA
   * - Mf pair, each
     - w=10.5u l=0.2u ng=10
     - 0.125 mA
   * - tails
     - 140, 62 and 25 units of w=4u l=1u
     - 2.27 mA in all
   * - X bleeders, each
     - sg13_lv_pmos w=110u l=0.2u
     - 0.73 mA
   * - Y bleeders, each
     - sg13_lv_pmos w=40u l=0.2u
     - 0.27 mA
   * - R1, each
     - rppd w=1u l=4.72u
     - X at 0.79 V at slow_cold
   * - R2, each
     - rppd w=1u l=18.91u
     - Y at 0.80 V at slow_cold

Results
-------

Figures are from the ac and loop bench decks, run in ngspice with each corner's models.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - bandwidth (GHz)
     - peaking (dB)
     - phase margin (deg)
   * - tt
     - 13.41
     - 4.38
     - 1.76
     - 56.6
   * - slow_cold
     - 14.04
     - 4.57
     - 2.12
     - 47.6
   * - slow_hot
     - 13.34
     - 3.68
     - 1.35
     - 60.2
   * - fast_cold
     - 13.59
     - 5.07
     - 2.12
     - 52.7
   * - fast_hot
     - 12.67
     - 4.02
     - 1.01
     - 69.9

The smallest Vds - Vdsat at slow_cold is 56 mV, in the first tail. At slow_hot the second tail keeps
32 mV.

Attempts
--------

This is the fifth attempt at the bandwidth row. Every corner now clears 3.6 GHz, but tt gives 4.38 GHz
against the 4.5 GHz of the plan, and the phase margin at slow_cold is only 2.6 degrees above the 45 of
the stability row, so the design is not kept.

We tried:

- The same M1 with the feedback of the fourth attempt (Mf 8.5 um at 0.1 mA). The gain rose by 1.8 dB at
  every corner and the bandwidth at slow_hot fell to about 3.3 GHz.
- Mf at 12 um and 0.14 mA. The gain at fast_hot fell to 11.8 dB and the peaking at slow_cold rose to
  2.4 dB.
- An ngspice search around this design with M1 at 57 to 63 um. It reached 3.73 GHz at slow_hot and
  4.43 GHz at tt with 12.64 dB at fast_hot, but still not 4.5 GHz at tt.

The first tail's drain at slow_cold now sets M1's width, and the 0.128 V Vdsat of the 4 um tail unit
sets that drain.
