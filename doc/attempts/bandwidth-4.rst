Preamplifier bandwidth, fourth attempt
======================================

The preamplifier is still topology 3 of Table 7.1 in Wang, "Precision Frequency and Phase Synthesis
Techniques in Integrated Circuits for Biosensing, Communication and Radar" (the Cherry-Hooper stage with
common-source feedback). This attempt changes the bias first and then resizes the preamplifier for it:

- hs_bias builds its reference as a low-voltage cascode. The cascode copies the input device near its
  current density and has its gate at VCM, so the lower device of the reference sits near the first
  tail's drain level. The tails then carry within 3 % of their nominal current at slow_cold (0.88 of it
  before).
- The DAC gets its own bias, VBD. A copy of the first tail at its drain level is mirrored into a diode
  made of DAC unit devices, so the unit keeps its ratio to the tail.
- The bleeders' reference becomes a PMOS low-voltage cascode whose lower device sits at the bleeders'
  source-drain voltage.
- The tail unit grows from 2 um to 4 um at L = 1 um and 10 uA, which lowers its Vdsat at slow_cold from
  0.157 V to 0.128 V, so the tail drains may sit at 0.18 V instead of 0.20 V.
- R1 and R2 are 1 um wide instead of 2 um, which quarters their capacitance at the same resistance.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - device
     - size
     - current
   * - M1 pair, each
     - w=45u l=0.3u ng=18
     - 0.70 mA
   * - M2 pair, each
     - w=24u l=0.2u ng=10
     - 0.31 mA
   * - Mf pair, each
     - w=8.5u l=0.2u ng=10
     - 0.10 mA
   * - tails
     - 140, 62 and 20 units of w=4u l=1u
     - 2.22 mA in all
   * - X bleeders, each
     - sg13_lv_pmos w=105u l=0.2u
     - 0.70 mA
   * - Y bleeders, each
     - sg13_lv_pmos w=40u l=0.2u
     - 0.27 mA
   * - R1, each
     - rppd w=1u l=4.49u
     - X at 0.79 V at slow_cold
   * - R2, each
     - rppd w=1u l=18.86u
     - Y at 0.80 V at slow_cold

Results
-------

Figures are from the ac and loop bench decks, run in ngspice with each corner's models while the bias
was being changed.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - bandwidth (GHz)
     - peaking (dB)
     - phase margin (deg)
   * - tt
     - 13.52
     - 4.18
     - 1.30
     - 62.0
   * - slow_cold
     - 14.33
     - 4.37
     - 1.58
     - 52.2
   * - slow_hot
     - 13.06
     - 3.53
     - 0.98
     - 65.2
   * - fast_cold
     - 14.00
     - 4.83
     - 1.56
     - 58.5
   * - fast_hot
     - 12.43
     - 3.83
     - 0.69
     - 76.0

The smallest Vds - Vdsat at slow_cold is 56 mV, in the feedback tail. At slow_hot the first tail and
the feedback tail keep 32 mV.

Attempts
--------

This is the fourth attempt at the bandwidth row. It raises slow_hot from 3.14 to 3.53 GHz and fast_hot's
gain from 12.16 to 12.43 dB, but slow_hot is still below the 3.6 GHz that the plan keeps for extraction,
and tt is below 4.5 GHz.

We tried:

- A search of the sizing model over the currents, widths, bleed currents and the X and Y levels, with
  M1 at L = 0.3 um. Its best design with 12.5 dB at fast_hot predicted 3.60 GHz at slow_hot, and this
  design with 2 um resistors gave 3.48 GHz at slow_hot and 4.12 GHz at tt in the ac bench deck. The
  input pole at slow_cold stays near 6 GHz, because M1 must be wide for its source to clear the tail.
- A search in ngspice over the same variables, each step refitting R1 and R2 to the X and Y levels at
  slow_cold. It did not go past 3.53 GHz at slow_hot.

With M1 at L = 0.3 um the input device is the limit: its gate capacitance sets the input pole behind the
50 ohm source and the series gate, and its Vgs at slow_cold sets how narrow it can be.
