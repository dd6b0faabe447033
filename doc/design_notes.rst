Design notes
============

Each entry is a failure met while building Hopslice, with its cause and the fix. Figures name the
bench and corner that gave them. "Attempt" counts the recorded design attempts on a row that is not
yet met.

Preamplifier bandwidth, attempt 1
---------------------------------

The first sizing gave 15.75 dB but only 2.44 GHz at tt on its own ac bench, and 3.05 GHz for an earlier
trial cut at 13.75 dB through the whole circuit (``signoff sim ... ac --corner tt``). The plan asks for
4.5 GHz at tt and 3.6 GHz at every corner on the schematic.

- Cause: headroom at slow_cold caps the drop across R1 near 0.36 V and across R2 near 0.30 V, so each
  stage gives about 3x and the open-loop gain is only about 17 dB at tt. The closed-loop target of
  15.5 dB then leaves a loop gain of 0.13, too weak for the active feedback to lift the X pole. M1 at
  60 um (for a 1.9 mV offset sigma) also loads X and puts an input pole near 5 GHz behind the source and
  the series gates.
- Fix: second attempt below. The offset fit has a floor near 1.6 mV, so a smaller M1 costs little offset.

Latch delay, attempt 1
----------------------

The first StrongARM and NAND SR latch gave 455 ps (rising DOUT) at slow_cold with +/-30 mV at the latch,
and 275 ps at tt through the whole circuit at 8 mV (``delay`` bench). The budget is 245 ps at slow_cold.

- Cause: both StrongARM outputs fall to about 0.6 V before they separate, with a regeneration time
  constant near 30 ps at tt. The NAND inputs (7 um of gate each) load SN and RN, and DOUT comes three
  gates after SN.
- Fix: second attempt below.

SR latch hysteresis
-------------------

With the SN and RN transistors at the top of the NAND stacks, their gate load depended on the stored
state and the latch showed more than 15 mV of hysteresis at its input. Placing them next to VSS removed
it to within the 1.25 mV step of the staircase used.

DAC reach short of +/-20 mV
---------------------------

The range bench found the trip points at codes 0 and 63 only 18.6 mV from zero at tt (``range`` bench),
short of the 20 mV that the trim range needs at every corner.

- Cause: the unit current was set to 2.0 uA for a first-stage gm1 of 4.8 mS, but the sized preamplifier
  runs M1 at 0.6 mA with gm1 near 6.7 mS, and the reach is 63*Iu/gm1.
- Fix: the unit is retuned by its length once the preamplifier is final.

Decision memory on the slow ramp
--------------------------------

On the first trim runs the residual ramp at 27 C read 0, 1, 0, 1 ... over the whole +/-0.25 mV span, so
no trip point was bracketed (``trim`` bench, samples 1 and 2 at tt). A held input at the trip point
gives the same strict alternation for 13 cycles.

- Cause, in part: just before each CK edge SN and RN differ by about 0.55 mV, with the sign of the last
  decision, so the StrongARM outputs are not fully precharged. Replacing the SR latch by a symmetric
  pair of SR latches did not stop the alternation, so the SR latch's state-dependent load is not the
  cause. The preamplifier outputs differ by only 0.065 mV between cycles.
- Fix: the ramp measurement now reads the centre of the mixed region and reports its width, and a ramp
  that does not start at 0 and end at 1 gives no figure. The latch's second attempt addresses the reset.

Latch noise estimate at the balance point
-----------------------------------------

The first noise bench took the input pair's gm from a copy of the latch with CK held high. That
operating point is the balance point, where the input pair sits in triode (0.16 mS), and it overstated
the latch's noise by about 3.4x (2.8 mV). The gm is now averaged over the integration window of a copy
clocked once, which gives 1.9 mS and 0.83 mV at tt.

Phase margin unwrapping
-----------------------

The phase-margin code started its unwrapped phase at zero instead of at the first point's own phase,
which moved the margin of a two-pole test loop by 0.6 degrees. The test with the analytic answer found
it, and the unwrap now starts from the first point.
