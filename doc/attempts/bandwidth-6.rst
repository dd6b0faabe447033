Preamplifier bandwidth, sixth attempt
=====================================

This is the design that is kept. It is the fifth attempt with a wider tail unit, so that a narrower M1
at L = 0.2 um still clears its tail at slow_cold, and with the sizing flow run again on a model that
is calibrated to the circuit:

- The tail unit is 6 um wide at L = 1 um and 10 uA. Its Vdsat at slow_cold is 0.117 V (0.128 V at
  4 um), so the tail drains may sit at 0.175 V, which is 50 mV of margin and 5 mV for the level error of
  the sizing model.
- The reference cascode in hs_bias is twice as wide, so the reference's lower device sits within 11 mV
  of the first tail's drain at the slow corners.
- The sizing model takes the tail, bleed and DAC currents at each corner from operating points of the
  circuit, the bleeders' output conductance at each corner, the StrongARM input in reset (12 fF, from an
  ac run of hs_latch) and the Vgs of M1, M2 and Mf at slow_cold. Its mismatch table now holds L = 0.2 um
  and is fitted with an area term and a term in 1/L, which comes from the kit's length draw.
- The forward search keeps the A*wn^2 contours. Its bounds are the noise (0.45 mV), the total offset
  sigma of 3.0 mV with 1.0 mV for the latch, the open-loop gain at fast_hot, the tail drains at
  slow_cold and an input pole of at least 6 GHz at slow_cold. The feedback pair is then the widest that
  keeps 12.6 dB at every corner.
- R2 is 0.5 um wide. It carries about 0.12 mA.

A first version with M1 at 51 um and the feedback pair at 10 um on 25 units gave 3.90 GHz at slow_hot
and 4.66 GHz at tt, with 12.59 dB at fast_hot, but its phase margin at slow_cold was 46.4 degrees
(``loop`` bench deck). The ngspice search was then held to 50 degrees at slow_cold, and the sizing
model to a 12.6 dB corner gain, which gave the sizes below.

Sizes
-----

``python3 -m sizing`` prints these sizes.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - current
   * - M1 pair, each
     - w=57u l=0.2u ng=20
     - 0.70 mA
   * - M2 pair, each
     - w=27u l=0.2u ng=10
     - 0.35 mA
   * - Mf pair, each
     - w=10u l=0.2u ng=10
     - 0.12 mA
   * - tails
     - 140, 70 and 24 units of w=6u l=1u
     - 2.34 mA in all
   * - X bleeders, each
     - sg13_lv_pmos w=110u l=0.2u ng=44
     - 0.73 mA
   * - Y bleeders, each
     - sg13_lv_pmos w=35u l=0.2u ng=14
     - 0.23 mA
   * - R1, each
     - rppd w=1u l=5.07u
     - 1380 ohm at tt
   * - R2, each
     - rppd w=0.5u l=4.03u
     - 2211 ohm at tt

The sizing gives an offset sigma of 2.13 mV for the M1 pair and 0.61 mV for the M2 pair referred to
the input, which makes 2.4 mV with 1.0 mV for the latch.

Results
-------

Figures are from ``signoff sim signoff/hopslice.toml ac --corner <corner>`` and the ``loop`` bench on
the schematic. The headroom is the smallest Vds - Vdsat of the 13 preamplifier devices, from the ac
bench's net levels against the Vdsat table of the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - bandwidth (GHz)
     - peaking (dB)
     - headroom (mV)
     - X (mV)
     - Y (mV)
     - phase margin (deg)
   * - tt
     - 13.35
     - 4.54
     - 1.13
     - 72.3
     - 913
     - 921
     - 64.2
   * - slow_cold
     - 14.02
     - 4.66
     - 1.33
     - 63.9
     - 783
     - 793
     - 54.7
   * - slow_hot
     - 13.09
     - 3.73
     - 0.69
     - 54.6
     - 773
     - 787
     - 70.5
   * - fast_cold
     - 13.62
     - 5.32
     - 1.50
     - 86.6
     - 1040
     - 1048
     - 59.0
   * - fast_hot
     - 12.57
     - 4.24
     - 0.60
     - 40.4
     - 1025
     - 1037
     - 77.7

The smallest margin is in the feedback tail at slow_cold (64 mV), the second tail at slow_hot (55 mV)
and the Y bleeders at fast_hot (34 mV). The sizing model's figures sit close to the bench. Its circuit
figures were measured one step before the final sizes. On the final circuit the bleed currents are
0.6 % higher, and X sits 8 mV above the sizing's 0.775 V at slow_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - sizing gain (dB)
     - sizing bandwidth (GHz)
     - ac bench gain (dB)
     - ac bench bandwidth (GHz)
   * - tt
     - 13.22
     - 4.52
     - 13.35
     - 4.54
   * - slow_cold
     - 13.72
     - 4.68
     - 14.02
     - 4.66
   * - slow_hot
     - 12.89
     - 3.74
     - 13.09
     - 3.73
   * - fast_cold
     - 13.50
     - 5.30
     - 13.62
     - 5.32
   * - fast_hot
     - 12.62
     - 4.22
     - 12.57
     - 4.24

Other benches on the same circuit, on the schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - bench and corner
     - this design
     - third attempt
   * - input noise
     - ``noise``, tt and fast_hot
     - 0.362 and 0.412 mV rms
     - 0.335 and 0.404 mV rms
   * - DAC reach, the smaller end
     - ``range``, tt, slow_cold, slow_hot, fast_cold, fast_hot
     - 26.7, 22.8, 29.6, 25.4, 32.5 mV
     - 26.8 mV at tt, 23.7 mV at fast_cold
   * - power, DAC at full scale
     - ``power``, tt
     - 4.03 mW
     - 3.55 mW
   * - clock to output
     - ``delay``, tt, slow_cold, slow_hot, fast_cold
     - 207.8, 343.8, 336.6, 139.6 ps
     - 209.2, 338.9, 342.9 ps at the first three
   * - decision errors, PRBS7 at 1.25 Gb/s
     - ``prbs``, tt and slow_hot
     - 0 of 127 each
     - 0 of 127 each
   * - offset before trim, worst of 20 samples
     - ``trim``, tt
     - 6.18 mV
     - 7.64 mV
   * - residual after trim, worst of 20 samples
     - ``trim``, tt
     - 0.57 mV
     - 0.43 mV
   * - drift of the trimmed offset
     - ``trim``, tt
     - 1.77 mV over 17 samples, 3 without a figure
     - 1.28 mV over 19 samples, 1 without a figure
   * - code shift with 5 mV held during the search
     - ``trim``, tt
     - 1 LSB in samples 11 and 14
     - 0 LSB

The delay of the third attempt was run again on its own netlists for this table. The preamplifier
draws 2.45 mA at tt, within its 2.5 mA, and 2.74 mA at fast_hot, where the tails carry 17 % more than
nominal.

The delay at slow_cold is 4.9 ps longer than before, because Y sits 3 mV lower there and the gain is
0.2 dB lower. The worst corner moves from slow_hot (342.9 ps) to slow_cold (343.8 ps).

The trim rows move for two reasons:

- The drift is larger. The DAC unit now keeps its ratio to the tail, so the input-referred step follows
  1/gm1 over temperature (see Bias below). The 0.2 um input pair also has more offset from the kit's
  length draw, which is a current mismatch and grows as gm/ID falls at 105 C. Sample 1, trimmed at
  code 33, drifts by 1.56 mV with almost no correction. The three ramps without a figure alternate at
  -40 C, which is the decision memory of the latch.
- The code shift of samples 11 and 14 is not a leak through the series gates. Their DC isolation is
  below 1 nV for 5 mV held. In sample 11 the search's first trial lands within the memory band of the
  latch, and its decision follows the state in which the operating point leaves the SR latch: a change
  of 10 uV in the held differential, of either sign, flips it, while the preamplifier output stays the
  same within 10 nV. Both codes leave the residual within one step.

Bias
----

The reference's lower device sits at the first tail's drain level at the slow corners. At tt and the
fast corners VBN is too low for its cascode, which runs in triode, so the lower device sits 10 to
26 mV below VBN while the tails sit higher. The DAC unit comes from a copy of the first tail and keeps
its ratio to it within +4 and -3 % of the tt value. Figures are from operating points of the ac bench
(code 100000) on the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - tail unit before (uA)
     - DAC unit before (uA)
     - ratio before
     - tail unit (uA)
     - DAC unit (uA)
     - ratio
     - first tail drain (mV)
     - reference drain (mV)
   * - tt
     - 9.86
     - 3.06
     - 0.310
     - 10.46
     - 3.46
     - 0.330
     - 365
     - 291
   * - slow_cold
     - 8.80
     - 3.40
     - 0.386
     - 9.92
     - 3.22
     - 0.324
     - 186
     - 196
   * - slow_hot
     - 9.28
     - 2.86
     - 0.308
     - 10.06
     - 3.24
     - 0.322
     - 242
     - 232
   * - fast_cold
     - 10.53
     - 3.28
     - 0.311
     - 11.29
     - 3.88
     - 0.344
     - 489
     - 295
   * - fast_hot
     - 10.67
     - 2.81
     - 0.263
     - 11.72
     - 3.95
     - 0.337
     - 542
     - 226

Before, the reference diode sat at VBN (0.36 to 0.48 V) and the DAC unit, a 4.35 um device, and the
1 um tail unit drifted apart with temperature at one gate voltage. The remaining spread comes from the
DAC copy, whose unit devices sit below a switch copy at 0.22 to 0.35 V while the cells sit at 0.25 to
0.59 V.

The ratio that is now held makes the input-referred step follow 1/gm1 over temperature. At tt, Iu/gm1
is 0.90 of its 27 C value at -40 C and 1.16 at 105 C, where it was 0.96 and 1.10 before, because the
long DAC device used to gain current at cold as gm1 does. Both lie within the plan's +20 and -18 %.

No tail of the preamplifier is cascoded. At slow_cold the tail drains sit at 186, 184 and 181 mV (S1, S2
and SF) against a tail Vdsat of 117 mV, and a cascoded tail would need about two Vdsat and two 50 mV
margins, 0.33 V.

hs_bias draws 0.25 mA at tt including IREF.

Attempts
--------

This is the sixth attempt at the bandwidth row. Every corner clears 3.6 GHz on the schematic, tt gives
4.54 GHz, and the gain is at least 12.57 dB (fast_hot), 0.4 dB more than before. The extraction of the
preamplifier is still to come.

We tried:

- The reference cascode at the pair's current density (8.55 um). The reference's lower device then sat
  35 to 60 mV below the first tail's drain at the slow corners, and the tails carried 3 to 5 % more
  than nominal there.
- Y at 0.80 V at slow_cold instead of 0.79 V. The Y bleeders move toward triode at fast_hot and the gain
  there fell by 0.2 dB.
- The feedback pair at 12.5 um on 22 units. The gain at fast_hot fell to 12.34 dB for 0.03 GHz more at
  tt.
- R2 at 1 um wide. The bandwidth at tt was 0.01 GHz lower.
- M1 at 54 um. The ngspice search gave almost the same figures (3.76 GHz at slow_hot, 4.50 GHz at tt)
  and the sizing model holds M1 at the widest that keeps the input pole at 6 GHz.
