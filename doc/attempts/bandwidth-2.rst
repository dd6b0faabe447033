Preamplifier bandwidth
======================

The preamplifier is still topology 3 of Table 7.1 in Wang, "Precision Frequency and Phase Synthesis
Techniques in Integrated Circuits for Biosensing, Communication and Radar" (the Cherry-Hooper stage with
common-source feedback). The second sizing keeps the method and changes its inputs:

- M2 and Mf use L = 0.2 um, which is below the 0.3 um of the plan. M2's gate capacitance falls by about a
  third at the same current density, and the higher threshold is paid for by setting X at 0.76 V instead
  of 0.73 V.
- The first tail is raised to 160 units and R1 is lowered to match, so the fixed DAC and wire loads at X
  make up a smaller share of C1.
- The headroom uses the unit current that hs_bias really gives at each corner (0.88 of tt at slow_cold)
  and the 63 uA of DAC current that every X node draws through R1 at mid-scale. The first sizing left both
  out.
- Every tail keeps 50 mV over its own Vdsat of 0.15 V at slow_cold, so the tail drains are held at
  0.20 V. In the first design, the M2 tail had 23 mV of margin.
- The input pole uses the series gate's measured resistance and capacitance at each corner instead of a
  fixed 100 ohm.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - device
     - size
     - current
   * - M1 pair, each
     - w=55u l=0.3u ng=22
     - 0.80 mA
   * - M2 pair, each
     - w=21u l=0.2u ng=10
     - 0.15 mA
   * - Mf pair, each
     - w=3.5u l=0.2u ng=2
     - 30 uA
   * - tails
     - 160, 30 and 6 units
     - 1.96 mA in all
   * - R1, each
     - rppd w=2u l=2.62u
     - 375 ohm at tt
   * - R2, each
     - rppd w=2u l=14.79u
     - 1952 ohm at tt

Results
-------

Figures are from ``signoff sim signoff/hopslice.toml ac --corner <corner>`` on the schematic. The first
design is shown for comparison.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - bandwidth (GHz)
     - first design (GHz)
   * - tt
     - 15.08
     - 2.80
     - 2.44
   * - slow_cold
     - 17.07
     - 2.45
     - 2.05
   * - slow_hot
     - 13.65
     - 2.36
     - 2.09
   * - fast_cold
     - 16.19
     - 3.15
     - not run
   * - fast_hot
     - 12.37
     - 2.94
     - 2.67

At tt, the loop gain is 0.38 at DC and never reaches 1, so the loop bench prints 180 degrees of phase margin.
The preamplifier with the series gates gives 0.23 mV rms of input noise, and 0.27 mV rms in all with the
latch. The sizing gives an offset sigma of 1.94 mV for the M1 pair and 1.07 mV for the M2 pair referred to
the input, which makes 2.2 mV.

At slow_cold, X is 0.757 V and Y is 0.803 V. The tail drains are at 0.206 V (M1), 0.201 V (M2) and 0.225 V
(Mf), which leaves 55, 50 and 74 mV over the tail Vdsat of 0.151 V.

Attempts
--------

This is the second attempt at the bandwidth row. The row asks for 3.6 GHz on the schematic at every
corner, and it is still missed. The best figure is 2.36 GHz at slow_hot and 2.80 GHz at tt.

We tried:

- More current in every stage with R scaled down (up to 2.5 mA at L = 0.3 um). The sizing model, which
  matched the first design to 1% at tt, found no better than 2.5 GHz at the worst corner. The gain needed
  at fast_hot forces M1 and M2 to low current density, so their own drain and gate capacitance grows with
  the current and the fixed loads are not what limits.
- Narrower M1 with the other sizes held (sizing model). At 30 um the input pole at slow_cold moves from
  4.5 to 7.1 GHz and the worst bandwidth from 2.44 to 2.78 GHz, but the gain at fast_hot falls to
  10.8 dB. At 40 um it is still 11.8 dB.
- M2 at L = 0.13 um. Its Vgs at slow_cold is about 0.65 V at 10 uA/um, so X must sit at 0.80 to 0.85 V,
  and the sizing then finds no design with 12.3 dB at fast_hot.
- M2 at L = 0.3 um with 44 tail units and Mf at L = 0.2 um. It gave 2.76 GHz at tt and 2.34 GHz at
  slow_cold, with 48 mV of margin on the M2 tail, so we kept L = 0.2 um.

Within this topology, the headroom at slow_cold caps the gain of each stage. The gain at fast_hot then
leaves a loop gain of 0.3 to 0.5, so the damping stays near 1 and the closed loop gains little bandwidth
over two open stages. Two things limit the worst corner. The input node has its pole at 3.8 GHz at
slow_cold, behind 98 ohm of series gate with about 70 fF of its own capacitance, and the two nodes alone
reach only 3.0 to 3.8 GHz in the sizing model.
To reach 3.6 GHz, the gain must come from somewhere other than I times R, or the series gates and the
DAC must load the preamplifier less.
