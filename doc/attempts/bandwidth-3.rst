Preamplifier bandwidth, third attempt
=====================================

The preamplifier is still topology 3 of Table 7.1 in Wang, "Precision Frequency and Phase Synthesis
Techniques in Integrated Circuits for Biosensing, Communication and Radar" (the Cherry-Hooper stage with
common-source feedback). PMOS current sources now bleed most of the pair current past the load
resistors:

- X carries a 0.5 mA bleeder of the 0.7 mA in each M1, and Y carries a 0.2 mA bleeder of the 0.3 mA in
  each M2. R1 grows from 375 to 814 ohm and R2 from 1952 to 2837 ohm at the same drops.
- The open-loop gain rises to 22.5 to 28 dB, and the feedback pair is made as wide as the corner gain
  allows. The loop gain is 2.2 to 4.1 instead of 0.3 to 0.5, so the damping falls from 1.0 to 0.5 to
  0.6 and the closed-loop gain follows gm1 over gmf. The gain now spreads 2.0 dB over the corners
  instead of 4.7 dB.
- hs_bias gets a VBP output. A 50 uA sink on VBN feeds a PMOS diode with the bleeders' finger and
  length, so the bleeders run at 6.7 uA/um. At that density the bleeders keep their Vdsat below the
  0.3 V they are given at every corner.
- The sizing adds the bleeders' drain capacitance (0.62 fF/um), output conductance and noise, and the
  bleed current that it measured at each corner. The forward search gets a bound on the input pole at
  slow_cold (5 GHz), which holds M1 at 55 um.

The bleed current follows the unit current on VBN to within 3.5% at every corner (0.96 of nominal at
tt, 0.85 at slow_cold where the unit is at 0.88). It stays a little low because the bleeders sit at
0.3 V of source-drain voltage while the VBP diode sits at its Vsg.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - device
     - size
     - current at tt
   * - M1 pair, each
     - w=55u l=0.3u ng=22
     - 0.69 mA
   * - M2 pair, each
     - w=27u l=0.2u ng=10
     - 0.30 mA
   * - Mf pair, each
     - w=14u l=0.2u ng=14
     - 80 uA
   * - tails
     - 140, 60 and 16 units
     - 2.13 mA in all
   * - X bleeders, each
     - sg13_lv_pmos w=75u l=0.2u ng=30
     - 0.48 mA
   * - Y bleeders, each
     - sg13_lv_pmos w=30u l=0.2u ng=12
     - 0.19 mA
   * - R1, each
     - rppd w=2u l=6.01u
     - 814 ohm
   * - R2, each
     - rppd w=2u l=21.62u
     - 2837 ohm
   * - VBP diode (hs_bias)
     - sg13_lv_pmos w=7.5u l=0.2u ng=3
     - 50 uA

hs_bias draws 0.20 mA including IREF.

Results
-------

Figures are from ``signoff sim signoff/hopslice.toml ac --corner <corner>`` on the schematic. The
headroom is the smallest Vds - Vdsat over the NMOS devices that the ac bench probes.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - bandwidth (GHz)
     - peaking (dB)
     - headroom (mV)
     - second attempt (GHz)
   * - tt
     - 13.49
     - 4.02
     - 0.67
     - 200
     - 2.80
   * - slow_cold
     - 14.19
     - 3.98
     - 0.77
     - 56
     - 2.45
   * - slow_hot
     - 12.73
     - 3.28
     - 0.34
     - 30
     - 2.36
   * - fast_cold
     - 14.01
     - 4.68
     - 0.95
     - 364
     - 3.15
   * - fast_hot
     - 12.21
     - 3.70
     - 0.26
     - 258
     - 2.94

At tt, the loop gain is 2.98 at DC and the phase margin is 72 degrees (``loop`` bench). The
preamplifier with the series gates gives 0.31 mV rms of input noise, and 0.36 mV rms in all with the
latch (``noise`` bench). The sizing gives an offset sigma of 1.94 mV for the M1 pair and 0.67 mV for
the M2 pair referred to the input, which makes 2.05 mV.

.. list-table:: Levels and bleeder margins (|Vds| - |Vdsat|, both bleeders of a side equal)
   :header-rows: 1

   * - corner
     - X (V)
     - Y (V)
     - X bleeder (mV)
     - Y bleeder (mV)
   * - tt
     - 0.912
     - 0.907
     - 87
     - 92
   * - slow_cold
     - 0.788
     - 0.794
     - 125
     - 119
   * - slow_hot
     - 0.785
     - 0.780
     - 68
     - 73
   * - fast_cold
     - 1.041
     - 1.037
     - 100
     - 105
   * - fast_hot
     - 1.045
     - 1.032
     - 40
     - 53

At slow_hot the three tails keep 30, 33 and 59 mV, because the tail Vdsat rises to about 0.23 V at
105 C. The second design left them 16, 25 and 38 mV there.

Attempts
--------

This is the third attempt at the bandwidth row. Every corner now clears 2.5 GHz on the schematic, and
every corner except slow_hot (3.28 GHz) clears 3.6 GHz.

We tried:

- Bleeders at L = 0.3 um and 10 uA/um. They had 46 mV of margin at tt, 25 mV at slow_hot and 1 mV at
  fast_hot, so we moved to L = 0.2 um at 6.7 uA/um. The drain capacitance grows from 31 to 46 fF a side.
- A stronger loop (20 tail units and 10 um for Mf, R1 of 5.95 um). It gave 3.46 GHz at slow_hot, but
  11.96 dB at fast_hot and 45 mV of margin on the M2 tail at slow_cold.
- Mf at 8 um on 20 units with R1 at 5.5 um, to win back the gain. The smallest margin fell to 41 mV
  at slow_cold and 8 mV at slow_hot.
- M1 at 45 um. It gave 3.45 GHz at slow_hot, but 11.66 dB at fast_hot and 12 mV of margin at
  slow_hot.
- M2 at 23 um, which the search chose when it took the table's Vgs for M2. With 2.3 um fingers, M2
  needs about 10 mV more, and the smallest margin at slow_cold was 43 mV. The search now adds the same
  10 mV that it adds for Mf.

Slow_hot is the worst corner because gm at 105 C and the slow models fall together, while the
series gate still adds 88 ohm in front of the M1 gate. The gain at fast_hot now sets how strong the
loop can be, and the tails at slow_hot set how small M1 and M2 can be. The gain at tt is 13.5 dB, below
the 15.5 dB planned in the budgets, because a higher gain at tt would cost bandwidth at every corner.
