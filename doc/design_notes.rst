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
- Still thin: slow_hot is below the 3.6 GHz that the plan keeps for extraction, the tails keep only
  30 mV over Vdsat at slow_hot, where their Vdsat rises to about 0.23 V, and the X bleeders keep 40 mV at
  fast_hot. The 50 mV rule of the plan is held at slow_cold (56 mV).

Clock to output delay
---------------------

The first StrongARM and NAND SR latch took 455 ps at slow_cold with +/-30 mV at the latch, and 275 ps at
tt through the whole circuit (``delay`` bench). The limit is 300 ps at every corner.

- Cause: both StrongARM outputs fell to about 0.6 V before they separated, the NAND inputs loaded SN and
  RN heavily, and DOUT came three gates after SN.
- Attempt 2 took the NMOS cross pair to L = 0.25 um, where its threshold at ss and -40 C is 0.44 V
  against 0.53 V, skewed the clock buffer toward a fast rising edge, and drove q and qb from SN and RN
  directly. It reached 309 ps at slow_cold.
- Attempt 3 fixed the decision memory (below) and stayed at 309 ps. With the attempt-3 preamplifier the
  gain at slow_cold fell from 17.1 to 14.2 dB and the delay rose to 325 ps at slow_cold.
- Fix (attempt 4): the clock buffer is removed. The CK pin drives the tail and the four precharge gates
  directly (about 35 fF), which saves the buffer's 40 to 45 ps and gives the precharge the pin's own
  fast falling edge. The delay is 287 ps at slow_cold and 187 ps at tt.
- Still thin: 13 ps of margin on the schematic at slow_cold, where the plan expects 15 to 25 % from
  extraction.

Decision memory
---------------

On the first trim runs the residual ramp at 27 C read 0, 1, 0, 1 ... over the whole +/-0.25 mV span, so
no trip point was bracketed (``trim`` bench, samples 1 and 2 at tt). With the input held at the trip
point the decisions alternated for 13 cycles. With the second latch, a continuous ramp tripped up to
0.3 mV away from the bisection, which takes every decision from a fresh operating point.

- Cause: the StrongARM outputs were not fully precharged. SN and RN still differed by 64 mV 150 ps before
  the next CK edge and by about 1 mV just before it, with the sign of the last decision. The second
  latch's clock buffer was skewed for a fast rising edge, so its falling edge started the precharge late,
  and a slow fall of the SR latch's set or reset coupled back into SN and RN. Replacing the SR latch by a
  symmetric pair of SR latches did not stop the alternation, so its state-dependent load was not the
  cause.
- Fix: the precharge starts at once from the CK pin, and the SR latch's input inverters and keeper are
  stronger. SN - RN 20 ps before the edge is now 0.005 mV at tt and 0.025 mV at slow_cold (latch and SR
  latch alone, input flipped between +8 and -8 mV).
- The ramp now spans +/-0.5 mV at 0.05 mV a decision, reads the centre of any mixed region and reports
  its width (``trim.mixed_mv``). A ramp that does not start at 0 and end at 1 gives no figure.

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
