Design notes
============

Each entry is a failure met while building Hopslice, with its cause and the fix. Figures name the bench
and corner that gave them, and all of them are from the schematic with estimated wire loads. Records of
the design attempts on rows that were not met at first are in ``doc/attempts/``.

Preamplifier bandwidth
----------------------

The first sizing gave 2.44 GHz at tt and 2.05 GHz at slow_cold through the whole circuit (``ac`` bench),
against 4.5 GHz at tt and 3.6 GHz at every corner that the plan asks of the schematic.

- Cause: headroom at slow_cold caps the drop across R1 near 0.36 V and across R2 near 0.30 V, so each
  stage gives about 3x. The gain needed at fast_hot then left a loop gain of 0.13, too weak for the
  active feedback to lift the X pole, and M1 at 60 um (for a 1.9 mV offset sigma) loaded X and the input
  node.
- Attempt 2 moved M2 and Mf to L = 0.2 um and made the headroom model use the tail current that hs_bias
  really gives at slow_cold and the DAC current through R1. It reached 2.80 GHz at tt but only 2.36 GHz
  at slow_hot, below the specification's 2.5 GHz.
- Fix (attempt 3): PMOS bleeders from VBP carry most of the pair currents past R1 and R2, so the
  resistors set the X and Y levels with little DC current and the gain is no longer capped by I*R. The
  feedback pair was then made stronger (loop gain 3.0 at tt, phase margin 72 degrees). The bandwidth is
  3.28 GHz at slow_hot and 4.03 GHz at tt, with 12.2 dB at fast_hot.
- The bigger DAC unit (below) drew 32 uA more through each R1 and took the smallest margin at slow_cold
  to 33 mV. The sizing now carries the 3 uA unit and set R1 to 748 ohm and the feedback pair to 13 um,
  which gives 51 mV at slow_cold, X at 0.782 V and Y at 0.796 V there.
- With the latch's neutralization pair added, the bandwidth is 3.14 GHz at slow_hot and 3.86 GHz at tt,
  and the gain at least 12.16 dB (fast_hot).
- Still thin: slow_hot is below the 3.6 GHz that the plan keeps for extraction, the tails keep only
  30 mV over Vdsat at slow_hot, where their Vdsat rises to about 0.23 V, and Y sits at 0.779 V there.

Clock to output delay
---------------------

The first StrongARM and NAND SR latch took 455 ps at slow_cold with +/-30 mV at the latch, and 275 ps at
tt through the whole circuit (``delay`` bench). The limit is 300 ps at every corner. Five attempts are
recorded in ``doc/attempts/delay-*.rst``.

- Cause: both StrongARM outputs fell to about 0.6 V before they separated, the NAND inputs loaded SN and
  RN heavily, and DOUT came three gates after SN. At 1.08 V the cross pairs regenerate from near their
  threshold, at -40 C because the threshold is high and at 105 C because the mobility is low.
- Attempt 2 took the NMOS cross pair to L = 0.25 um, where its threshold at ss and -40 C is 0.44 V
  against 0.53 V, and drove q and qb from SN and RN directly: 309 ps at slow_cold.
- Attempt 3 gave the tail and the precharge their own clock drivers, which fixed the first decision
  memory (below), and stayed at 309 ps. With the attempt-3 preamplifier, whose gain at the slow corners
  is lower, the delay rose to 327 ps at slow_cold and 345 ps at slow_hot.
- Attempt 4 removed the clock buffer and drove the tail and precharge from the CK pin: 287 ps at
  slow_cold and 306 ps at slow_hot. It was not kept, because its decisions alternate near the trip point
  and the slow ramp found no crossing.
- Attempt 5, kept: attempt 3 with the kickback neutralization below, 342 ps at slow_cold and 345 ps at
  slow_hot, 211 ps at tt. The row stays in the pending list with these figures.

Decision memory
---------------

On the first trim runs the residual ramp at 27 C read 0, 1, 0, 1 ... over the whole +/-0.25 mV span, so
no trip point was bracketed (``trim`` bench, samples 1 and 2 at tt). With the input held at the trip
point the decisions alternated.

- First cause: the StrongARM outputs were not fully precharged. The second latch's clock buffer was
  skewed for a fast rising edge, so its falling edge started the precharge late, and a slow fall of the
  SR latch's set or reset coupled back into SN and RN. SN - RN was still about 1 mV just before the next
  edge, with the sign of the last decision. Fix: separate tail and precharge drivers, and stronger SR
  latch input inverters and keeper. SN - RN 20 ps before the edge fell to 0.010 mV at tt.
- Second cause, found with the attempt-3 preamplifier: when the drains of the input pair return to VDD at
  reset, the drain that had fallen kicks its own input through Cgd. The preamplifier output differed by
  4 mV between cycles 200 ps before the next edge and still by 0.36 mV 20 ps before it, so each decision
  pushed the next one the other way (mixed region 0.8 to 0.95 mV wide at the chip input). Fix: each
  drain also couples into the opposite input through a half-size device with source and drain tied, so
  the reset kick is common mode. The differential residue at the preamplifier output fell to 0.02 mV,
  and the mixed region to 0.60 to 0.65 mV.
- What is left comes from the SR latch's recovery into SN and RN (about 0.02 mV). Replacing the SR latch
  by capacitors removed it on the latch-alone bench.
- The ramp spans +/-0.5 mV at 0.05 mV a decision, reads the centre of any mixed region and reports its
  width (``trim.mixed_mv``). A ramp that does not start at 0 and end at 1 gives no figure, so its rows
  fail as not measured.

SR latch hysteresis
-------------------

With the SN and RN transistors at the top of the NAND stacks of the first SR latch, their gate load
depended on the stored state and the latch showed more than 15 mV of hysteresis at its input. Placing
them next to VSS removed it to within the 1.25 mV step of the staircase used. The later SR latch drives q
and qb from SN and RN with equal loads.

DAC reach short of +/-20 mV
---------------------------

The range bench found the trip points at codes 0 and 63 only 18.6 mV from zero at tt with the first
preamplifier, and 17.5 mV with the third (``range`` bench).

- Cause: the unit current was set to 2.0 uA for a first-stage gm1 of 4.8 mS, but the sized
  preamplifier runs M1 near 0.7 mA a side, and the reach is 63*Iu/gm1.
- Fix: the unit is 1.8 um wide instead of 1.2 um (3 uA). The reach is 26.8 mV at tt and at least
  23.7 mV at every corner (fast_cold). The DAC now draws about 190 uA, above the plan's 150 uA, which
  the 8 mW power limit easily covers.

Latch noise estimate at the balance point
-----------------------------------------

The first noise bench took the input pair's gm from a copy of the latch with CK held high. That
operating point is the balance point, where the input pair sits in triode (0.16 mS), and it overstated
the latch's noise by about 3.4x (2.8 mV). The gm is now averaged over the integration window of a copy
clocked once, which gives about 1.6 mS and 0.81 mV at tt.

Phase margin unwrapping
-----------------------

The phase-margin code started its unwrapped phase at zero instead of at the first point's own phase,
which moved the margin of a two-pole test loop by 0.6 degrees. The test with the analytic answer found
it, and the unwrap now starts from the first point.
