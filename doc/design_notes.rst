Design notes
============

Each entry is a failure met while building Hopslice, with its cause and the fix. Figures name the bench
and corner that gave them, and say whether they come from the schematic with estimated wire loads or
from the extracted layout. Records of the design attempts on rows that were not met at first are in
``doc/attempts/``.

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
- Attempt 5: attempt 3 with the kickback neutralization below, 342 ps at slow_cold and 345 ps at
  slow_hot, 211 ps at tt.
- Attempt 6, kept, a change of design (``doc/attempts/delay-6.rst``). The tail and the precharge gates
  of the StrongARM are driven from the CK pin with no buffer, the neutralization pair is gone, and the
  input pair is 27.2 um in 16 fingers. The SR latch now reaches DOUT in two gates on both edges: skewed
  input inverters give set and reset, a second inverter gives setb and resetb, and DOUT is pulled up by
  a PMOS on setb and down by an NMOS on reset, with a minimum keeper. The sizes came from a coordinate
  search on the delay at slow_cold, slow_hot and fast_hot, with the decision glitch at fast_hot held
  in check. With all three cells extracted the delay is 229 ps at slow_cold and 235 ps at slow_hot
  (``delay`` bench, run R5).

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
- Third cause, found by the reworked trim bench on the attempt-5 chain: just before each edge the
  preamplifier outputs, SN - RN and the StrongARM drains agree within 2 uV whatever the last decision
  was, and only the SR latch's stored state differs. The mixed region was 0.60 to 0.75 mV wide on four
  samples at tt, and as wide with CK at 250 MHz as at 1.25 GHz, so waiting for TCLK did not remove it.
  Fix: the attempt-6 SR latch, whose input inverters see the same load whatever DOUT holds. The own row
  ``decision_memory`` (at most 0.5 mV) reads 0 mV on the extracted circuit (run R5).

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

Preamplifier bandwidth before drawing
-------------------------------------

The plan keeps 3.6 GHz at every corner on the schematic so that 2.5 GHz survives extraction. The
attempt-3 preamplifier had 3.14 GHz at slow_hot. Attempts 4 to 6 are in ``doc/attempts/bandwidth-*.rst``.

- M1 at L = 0.3 um capped slow_hot near 3.5 GHz through its gate capacitance and its Vgs at slow_cold.
  Fix: M1 at L = 0.2 um with wider tail units (6 um at L = 1 um), which leave M1 room above its tail.
  This is a change of the plan's 0.3 to 0.5 um and has not been reviewed yet (see the design review).
- 4 um tail units with the 0.2 um M1 missed tt (4.38 GHz) and left 47.6 degrees of phase margin. Fix:
  6 um units.
- The first 6 um design reached 3.90 GHz at slow_hot but only 46.4 degrees at slow_cold. The search is
  now held to 50 degrees.
- The sizing missed the latch input and the bleeders' conductance near triode. Both are calibrated,
  and the sizing predicts the schematic bench within 1.5 % on bandwidth and 0.3 dB on gain.
- The single-floor mismatch fit under-predicted L = 0.2 um devices (1.78 mV against 2.14 mV measured
  at 60 um). The fit is now an area term plus a 1/L term.
- The device table generator could not load the kit's models for want of a start-up file. It now
  writes one in its work folder.
- Raising Y to 0.80 V costs 0.2 dB at fast_hot, because the Y bleeders move towards triode.

Cascode mirrors
---------------

- The reference is a low-voltage cascode, and the DAC unit is mirrored from a copy of the first tail
  (VBD), so the unit keeps its ratio to the tail within +4/-3 % over the corners (it moved -15/+25 %).
- No tail can hold a cascode at slow_cold. S1, S2 and SF sit at 186, 184 and 181 mV against a Vdsat of
  117 mV, and a cascoded tail needs about 0.33 V (``ac`` bench levels, schematic).
- At tt and the fast corners VBN is 0.24 to 0.32 V while the tail drains sit at 0.36 to 0.54 V, so the
  reference cascode runs in triode there and the tails carry 4.6 % more at tt and 13 to 17 % more at the
  fast corners.
- A cascode at the pair's current density left the reference drain 35 to 60 mV below the tail drains at
  the slow corners, because VCM sits 25 mV below the input level there. The cascode is twice as wide.
- With the ratio held, the DAC reach at slow_cold fell to 21.8 mV. The unit was raised to 3.2 uA
  nominal (22.8 mV, ``range`` bench).
- Holding the ratio costs drift: Iu/gm1 relative to 27 C is 0.90 at -40 C and 1.16 at 105 C at tt
  (0.96 and 1.10 before), still inside the plan's +20/-18 %.

Layout and extraction
---------------------

- The first preamplifier floorplan spread the pairs, bleeders and loads over about 100 um, and X
  carried 70 fF of wiring, a third of it coupling between XP and XN. The bandwidth fell from 3.86 to
  2.26 GHz at tt. Fix: a compact core (cross-quad pairs, bleeders in two rows above them, loads beside),
  the trunks of each signal phase grouped with the two phases 1.5 um apart, and drain bars over the
  fingers instead of below them. The extracted bandwidth is 2.86 GHz at slow_hot (run R5).
- The first drawn latch never toggled at slow_hot. The CK trunk ran beside RN only, and its edges
  kicked RN by about 180 mV through 2.7 fF. Fix: rows centred on one axis with mirrored stub columns,
  and the CK trunk between SN and RN, so both see the same kick.
- Magic extracts every finger as a device of its own, with the diffusion of a single finger. The
  extracted preamplifier had 612 devices, a delay run took 4.5 minutes against 45 s, and the bandwidth
  read 2.64 GHz against 3.11 GHz with the fingers merged, because each finger is taken as an isolated
  device. Fix: ``layout/merge.py`` joins the fingers of each device again (summed width, areas and
  perimeters, ng fingers) and the configurations simulate that netlist, which signoff checks against
  the schematic and Magic's capacitance.
- Via pads at the minimum width broke the 0.144 um2 minimum area of Metal2 to Metal5, two pads of one
  stub close together left notches, and odd finger widths put vias off the 5 nm grid. Fix: long pads
  along their wire, trunks as wide as the pads, and every centre snapped to the grid.
- Concurrent runs of the layout script shared the kit's preprocessed PCell sources in the temporary
  folder, and one run read a file that another was rewriting. Fix: a temporary folder per run.
- ``make layout`` deleted the GDS files as intermediate once it ended, so a bench run after it found
  no layout. Fix: the GDS files are kept (``.SECONDARY``).
- A tidy-up of the layout script (one helper for a device's share of fingers) changed the lines that
  the preamplifier's fault patches touch, and a clean-clone run of commit a89a0e6 stopped with
  SIGNOFF FAIL for hs_preamp and hopslice because the patches no longer applied. Fix: both patches
  rewritten against the script (commit 6e5a48a), and ``git apply --check`` on every patch after any
  change to the files they touch.
- A later tidy-up (commit be95389) left the SR latch rows with unbalanced parentheses. The script was
  run with its output discarded, so the GDS comparison read the files of the run before, and the
  clean-clone run stopped in ``make layout``. Fix: the parentheses closed (commit 838687f), the GDS
  files removed before redrawing, and each draw's exit status read; the three cells then compared
  identical with the drawings before the tidy-up, and run R13 passed.

Trim bench
----------

- A stop condition from an earlier transient fired again in the next one. Fix: clear all stops before
  each new stop, and check the stop time at every read.
- ngspice prints ``min`` results as ``name = value at= time``, which the first parser rejected. Fix:
  accept the trailing ``at=``.
- Near the trip point at 1.25 GHz the StrongARM can still be resolving when the next precharge starts,
  and DOUT may sit between the rails when it is read. Fix: such a read is taken at half supply and
  counted (``trim.unsettled_reads``); a clear SN/RN split that contradicts DOUT still fails the run.
- The staircase depends on the maximum time step: 20 ps gave a 0.5 mV region where 5 ps gives 0.6 mV,
  and 2.5 ps agrees with 5 ps. The staircases stayed at 5 ps (10 ps since the decision memory is gone,
  see CI run time), and the 250 MHz bisections, which gave the same decisions from 5 to 400 ps, use 400 ps.
- A plain bisection can end anywhere inside the mixed region, and a staircase centred on it needed
  retries. Fix: the bisection clears any 1 before each trial, so it finds the lower edge, and the first
  staircase starts 5 steps below it.
- A single 0 at the bottom proved nothing, because 0101... passed the start-at-0, end-at-1 test. Fix:
  two equal decisions at each end.
- The range bench stopped at slow_cold, and at ss with bcs passives at -40 C, on its own read check:
  DOUT disagreed with the deeper StrongARM dip. Cause, read from the run's log: a bisection trial within
  0.07 mV of code 0's trip point left the StrongARM unresolved at the TCLK read 1 ns after the edge (SN
  0.52 V and RN 0.51 V at 1.08 V, still falling), and DOUT held the 1 of the decision before; the check
  took a 16 mV difference between two half-way dips for a decision. Fix: the StrongARM counts as decided
  only once its deeper dip reaches a quarter of the supply; an undecided read is a tie, taken as DOUT
  reads and counted as unsettled, and a decided StrongARM that DOUT contradicts still fails. The range
  bench then gives 21.76 mV at slow_cold (run R9) and 21.76 mV at ss with bcs passives at -40 C (run
  R10). The test of the read check holds the slow_cold values.

Delay bench
-----------

- With the latch's cross pair at a quarter of its width (the planted latch fault), DOUT made no edge
  at all at slow_hot: the StrongARM no longer pulls SN or RN past the SR latch's threshold within the
  evaluation phase, and DOUT stays below half the supply. The delay bench gave no figure there, and
  signoff does not count a row with a missing figure as a catch. Fix: the bench flips the input at every
  bit, so every CK edge is due a DOUT edge; a CK edge that gets none before the next one shows a
  decision later than one period or none, and the bench reports the period (800 ps) as a lower bound
  of the worst delay, with the count of such edges (``delay.missed_edges``). Two DOUT edges in one
  period still stop the bench. The latch fault is then caught: 263.5 ps to 800 ps over the corners, four
  of five over the limit (run R11).

Crossed corners
---------------

Each block's shortest bench ran once, outside CI, at the crossings of ``benches/crossed.toml`` by
``make crossed`` (run R7, all three drawn cells extracted, on the circuits of run R5): ac for the
preamplifier, gates and bias, loop for the feedback, delay for the latch and SR latch, and range for
the DAC. The ac bench's headroom post has no Vdsat figures at the crossings, so gain, bandwidth and
peaking were read from its log.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain (dB)
     - bandwidth (GHz)
     - peaking (dB)
     - phase margin (deg)
     - delay (ps)
     - DAC reach (mV)
   * - ff, 1.08 V, 105 C, bcs
     - 12.32
     - 3.02
     - 0.95
     - 77.1
     - 162.6
     - 27.0
   * - ss, 1.32 V, -40 C, wcs
     - 14.05
     - 3.85
     - 3.28
     - 46.5
     - 152.9
     - 21.1
   * - ss, 1.08 V, -40 C, bcs
     - 13.34
     - 3.55
     - 1.91
     - 57.8
     - 229.0
     - 21.8 (run R10)
   * - ss, 1.08 V, 105 C, bcs
     - 12.10
     - 2.79
     - 0.75
     - 81.1
     - 252.4
     - 27.0
   * - ff, 1.32 V, -40 C, wcs
     - 14.11
     - 4.08
     - 3.34
     - 46.0
     - 106.7
     - 22.0
   * - ff, 1.32 V, 105 C, wcs
     - 13.25
     - 3.25
     - 1.80
     - 62.3
     - 112.3
     - 27.8

- Every row is met at the crossings. In run R7 the range bench stopped at ss with bcs passives at -40 C
  on the same read check as at slow_cold (DOUT against the deeper StrongARM dip); after that check was
  mended (Trim bench, above), run R10 gives 21.8 mV there.
- Thin at the crossings: the gain at ss with bcs passives at 105 C (12.10 dB), and the phase margin
  with wcs passives at -40 C and high supply (46.0 and 46.5 degrees, with 3.3 dB of peaking). These are
  not rows of our configuration yet, because they are met.

ngspice sessions
----------------

- Every session of the trim, range and cosimulation benches printed ``doAnalyses: Too many iterations
  without convergence`` once, right after the first stop condition of a transient, between the stop
  line and ``tran simulation interrupted``, and the session pattern did not match it. The operating
  point before it had converged, and the decisions after it were consistent. The line is ngspice's
  report of the paused transient, carrying the last message of the operating point's gmin stepping.
  Fix: a ``doAnalyses`` line now fails a session unless it sits exactly there; the 78 logs of this
  work's runs hold it only there.

Real-number model
-----------------

- The extracted chain has a systematic input offset of -1.3 to -4.8 mV over the corners (-2.9 mV at tt,
  -4.8 mV at fast_hot), favouring INN. It does not show in the operating point of Y (-0.06 mV), so it
  comes from the StrongARM or the SR latch as drawn. The first sweep of the model bench decided 0 at
  +2 mV. Fix: the model bench fits the offset from the side that each decided edge won. The trim
  cancels this offset with the rest, and it uses up to 4.8 mV of the DAC's reach of at least 21.8 mV.
  We have not traced it to a device of the layout yet.
- A single regeneration time constant fitted badly: the slope of the delay against the logarithm of the
  input fell from about 73 ps to about 22 ps between 2 and 32 mV, and t0 came out at -60 ps, because the
  StrongARM's input pair saturates. Fix: the latch delay is t0 - tau ln tanh(abs(y)/saturation), which fits
  the sweep within about 2 ps.
- The SR latch delay taken from the StrongARM split at half the supply went negative (-23 ps at 4 mV,
  tt), because SN and RN fall together first in a slow resolution and the SR latch switches on the level
  of the falling node. A fixed split of a fifth of the supply left 19 % of error at fast_hot. Fix: the
  split level is fitted at each corner (0.05 to 0.5 of the supply), taking the one after which the SR
  latch delay is steadiest.
- At fast_hot, on the +4 mV bit of the sweep (about 0.7 mV at the latch after the systematic offset),
  SN and RN sat near 0.59 V for about 100 ps and DOUT rose to 0.92 V and fell back. That is the SR latch
  held near its forbidden state by an unresolved StrongARM. It is not seen at 8 mV, where the delay row
  is held. The bench keeps that decision's split for the offset fit, leaves it out of the delays and
  counts it in ``model.sweep_glitches``.
- Bench slips mended while it was built: the sweep's transient ran past its last bit, the settling time
  skipped the first bit, and ``table``, a Verilog keyword, named a testbench variable.

Trim logic and flow
-------------------

- With the platform's own routing tracks, global and detailed routing of the 216 cells took 73 s and
  119 s (417 s of CPU in all). The track pitches of 0.48 um in x and 0.42 um in y and a layer adjustment
  of 0.3 brought that to 17 s and 49 s, about 175 s of CPU for the whole flow.
- This OpenROAD has no ``report_worst_slack -corner`` (STA-0562). The slack of each corner is taken with
  ``report_checks -corner ... -format slack_only`` in the final-report hook (``flow/corner_slack.tcl``).
- The platform reads the clock period for synthesis from an SDC line ``set clk_period``. An SDC that
  names the variable otherwise gives synthesis a period of 0, so ``flow/constraint.sdc`` uses that name.
- In Icarus an asynchronous reset asserted at time 0 can go unseen with TCLK stopped. The reset test
  takes RST_N from X to 0 at 1 ns.
- The first clean-clone CI run with the flow bench (run R14) failed it: "No rule to make target
  2_1_floorplan.sdc". Cause: ``make check`` runs the configurations under ``make -j``, and the outer
  make's MAKEFLAGS, with its -j and jobserver, reached the stock flow's make through the environment,
  where the stage .sdc targets race. The bench had passed under ``signoff sim``, which no make runs.
  Fix: the flow's make gets an environment without MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES and
  runs with ``-j 1``; it passed with MAKEFLAGS=-j4 set around it, and in run R15.
- The worst slack at both corners is hold (0.28 ns at slow, 0.12 ns at fast), with setup slack of 1.43
  and 2.01 ns at 4 ns.
- In the logic bench the noise is about half a DAC step, so a neighbouring code is accepted on most
  noisy searches where the level at the separating trial lies within 1.5 sigma. The noisy cases catch
  gross errors and codes two or more away; the directed cases with exactly 8 and 9 ones catch the
  majority threshold. With the planted 8-of-16 majority the six exactly-8 cases fail.

Cosimulation
------------

- Icarus inside d_cosim cannot be started again: a second transient in the same ngspice prints "This
  VVP simulation has already run and can not be reused" and the logic comes back with no ports. Fix: the
  bench runs two sessions. The first runs the search at the TCLK rate, reads CODE, sets FUSE = CODE with
  TRIM_EN low and runs the TCLK bisection. The second loads the logic again with FUSE = CODE and runs the
  staircase at the product rate. Both sessions must give the same VBN at the operating point (within
  10 uV, which proves the same mismatch sample) and the same normal-mode DAC code, or the run fails.
- d_cosim outputs are not evaluated at the operating point, so the D pins start at 0 V and take the code
  about 0.25 ns later. Fix: settling edges before the staircase (Y settles within 4 ns).
- The first staircase at tt read all 1s. The part had sat at 0 mV, above its trip point, for 20 edges,
  and near the trip point at 1.25 GHz the StrongARM often does not resolve before the precharge, so the
  SR latch keeps the 1. The trim bench's rising staircases start from 0s and never met this. Fix: the
  settling edges and the edges before each retry sit at -8 mV.
- At slow_cold the precharge ended an evaluation with SN at 0.258 V, below a quarter of 1.08 V, and DOUT
  stayed 0, which the read check took for a contradiction. Fix: at the product rate a read counts as
  decided only when the deeper dip reaches a tenth of the supply; otherwise it is a tie, counted as
  unsettled. The trim and range benches keep a quarter.
- The product-rate trip point is not the TCLK-rate one. It sits 0.1 to 0.5 mV from the lower edge found
  by the TCLK bisection (tt -0.22 against -0.09 mV, slow_cold +0.62 against +0.09 mV with 27 unsettled
  reads). Most of the 0.62 mV at slow_cold is the unresolved window at 1.25 GHz, not trim error.
- An error handler closed a session twice, so every failure read "I/O operation on closed file" and
  hid its cause. Each session is now closed once.
- XSPICE devices cut trtol from 7 to 1. The deck sets ``.option xtrtol=7`` as the trim bench runs; at tt
  the decisions of the search, the bisection and every staircase were the same at 1 and at 7.

Macro pins
----------

- The half-step cell's control was tied to TRIM_EN inside the analog top. It is now a pin (HALF) driven
  by hs_trim (RST_N and TRIM_EN), so the logic that runs the search also sets the half step. The bench
  fixture ties HALF to TRIM_EN, as the logic does, and the cosimulation drives it from the logic.

Systematic offset of the drawn chain
------------------------------------

The nominal extracted chain carried an input offset of +0.7 mV (slow_cold) to +4.7 mV (fast_hot) at the
untrimmed code, favouring INN, which the Y operating point did not show (range bench, untrimmed bisection,
on the drawing before the mend). One cell extracted at a time at fast_hot gave -0.50 mV with all three
schematic, -0.52 mV with hs_preamp extracted, -0.01 mV with hs_srlatch, +3.64 mV with hs_latch and
+4.70 mV with all three, so the latch carried it.

- Cause: five asymmetries of the drawing, which partly cancelled. The CK trunk between SN and RN ran to
  its riser beside SN only (2.69 fF to SN against 1.97 fF to RN). The SR latch rows were aligned at the
  left edge although they differ in width, so SN carried 5.6 % more than RN in that cell. The VSS trunk
  between the latch input rows lay beside INP only (2.7 fF more on YP). The ABBA/BAAB input pair gave
  drain_p 0.4 fF (4.5 %) more than drain_n. SN, the lower trunk of its channel, took about 0.1 fF more
  from the drain nets than RN, which alone is worth about -0.6 mV.
- A first mend that balanced the drains alone moved fast_hot from -0.58 to -1.26 mV, because the parts
  had cancelled. Each part was then measured by setting one pair of capacitors equal in a copy of the
  extracted netlist, and all were mended together.
- Fix: the SR latch rows and pins centred on one axis, the CK trunk extended as far right as left, CK
  shields above SN and below RN, the latch input trunks ordered INP, VSS, INN, the input pair in ABAB and
  BABA rows (still common-centroid) and drain_n on the lower drain trunk. Every pair then agrees within
  1 % (``python3 layout/pairs.py``): drain_p/drain_n -0.18 %, SN/RN +0.43 %, XP/XN -0.26 %, YP/YN
  +0.22 %. The untrimmed offset is -0.30 to -0.48 mV over the corners, which is the half step that the
  untrimmed code leaves (0.36 to 0.52 mV) within 0.16 mV. The delay at slow_hot went from 235 to 231 ps.
- Note that the half step alone is 0.52 mV at fast_hot, above the 0.5 mV of the ``offset_nominal`` row,
  and slow_hot meets it by 0.02 mV. A perfectly symmetric chain would fail the row at fast_hot, so the
  row stays thin as long as an unblown part sits half a step off by design.

DAC units in the simulated netlist
----------------------------------

The DAC's 64 unit instances and their switches were 106 of the 170 MOS devices in every transient.
Each bit is now written as one device of summed width with 2^k fingers, which is what ``layout/merge.py``
makes of the drawn units, so schematic and extraction carry the same statistics.

- A first form wrote each bit as one instance with m = 2^k. The kit scales its threshold and mobility
  draws by 1/sqrt(m w l) but draws the absolute width (4 nm) once an instance, so the 2^k copies shared
  0.22 % of the unit current. A 300-sample Monte-Carlo at tt gave a relative sigma of bit 5's current of
  0.197 % for 32 separate units, 0.289 % for m = 32 and 0.194 % for one device of summed width. Fix: the
  summed width.
- The range bench at tt took 22 s of CPU in place of 35 s with the figures unchanged (29.57 and
  23.79 mV).

CI run time
-----------

CI of commit 135f9d1 spent most of its CPU in the trim bench (about 1.5 s a decision and 4,175
decisions), the cosimulation and the model bench. A profile of one trim run at tt found 91 % of the time
in device evaluation, so the cost of a decision follows the device count and the time steps.

- The staircases at the product rate started from a TCLK bisection, but the product rate trips 0.3 to
  0.6 mV lower than the TCLK rate, so most first staircases missed their region and doubled their step:
  4 retries of 23 decisions on one nominal run at tt. Fix: each staircase follows a bisection at the
  product rate in the same transient, and the TCLK bisections before the staircases are gone.
- Near its trip point at the product rate the StrongARM can stay unresolved until the precharge, and the
  SR latch holds the decision before, so a staircase that started after a 1 read 1 all the way up. Fix:
  every staircase is preceded by decisions at -8 mV.
- A clearing decision at -8 mV before each bisection trial left a settling tail, so the bisection at the
  product rate found its edge up to 0.4 mV above the staircase's. Fix: the clearing decision sits 2 mV
  below the highest level read 0, and the staircase starts 0.4 mV below the edge.
- The cosimulation's Tester wrote an edge's pins while their holding source already drove the pins, so
  at the product rate each level reached the input 25 ps before its edge. The staircase read one step
  late, and a bisection there saw the level before. Fix: at the product rate every edge's pins are set at
  the stop two edges before it, and a test with the simulator stand-in fails any write to a driving
  source.
- The staircases at 10 ps in place of 5 ps gave the same trip points at 27, -40 and 105 C on the nominal
  part at tt, with 18 % fewer iterations. The delay deck at a 5 ps maximum step in place of 1 ps gave
  234.91 ps against 234.46 ps at slow_hot in 16 s of CPU in place of 57 s.
- Each bit of the DAC as one device (above) and the shorted dummies left out of the merged netlists
  cut the devices of every transient from 172 to 116.
- On one nominal trim run at tt the decisions went from 230 to 165 and the CPU from 342 s to 154 s.

Drawing the gates, the bias and the DAC
---------------------------------------

- hs_bias first failed the latch-up rule LU.b: N+ active in the middle of the 29 um tail rows lay more
  than 20 um from any tie. Fix: a ptap strip the full width between the two tail rows.
- That strip's stub then landed 0.02 um from a dummy's gate stub on the same net (M3.b). Fix: the strip's
  column aligned with the dummy's gate column.
- The dummies' gate stubs in the NMOS cascode row ran 17 um down on Metal5 and met ``dac_copy``, which the
  script's own route check caught. Fix: that row has no dummies, and a VSS trunk above the tail rows takes
  the other dummies' gates.
- With the ties moved to each row's own end, one PMOS row's tie fell inside the shared well's pSD and
  formed a P+ emitter, which LVS reported as a parasitic pnp. Fix: the ties of both PMOS rows on one x.
- A capacitor terminal took a vertical Metal4 pad 0.5 um from the VBP trunk. Fix: the capacitors draw
  their own vias.
- The first pole deck was cut from an ac run's deck and lost the supply parameter that signoff appends,
  so it ran at 1.2 V at slow_hot (7.68 GHz against 6.74). Fix: the input pole is a bench of its own
  (``benches/pole.sp``), run through signoff.
- In the first DAC drawing XP and XN ran 45 um next to a VDD trunk and a VSS trunk at 0.24 um and took
  24.0 and 31.7 fF of wiring. Fix: the dump switch's VDD below the switch row, XP and XN 2 um apart with a
  VSS trunk 1.5 um outside each: 12.4 and 13.7 fF, of which 0.75 fF on XN is the half-step switch.
- A configuration that lists hs_dac alone gave the range bench a netlist without the other blocks.
  Fix: the deck includes the schematic of every block the netlist does not define.

Recovery from a large input
---------------------------

On the extracted chain at slow_hot an 8 mV bit after two or more 300 mV bits of the other sign was
decided wrong, 12 of the 14 small bits of the overload bench, while the schematic decided all of them
right.

- Cause: the preamplifier clipped X to -665 mV and Y to +880 mV (YN at 0.20 V, M2 and its tail in
  triode), and S2 kept sinking over a second large bit (0.184 V after one, 0.147 V after two, against
  0.226 V at rest). With Y clipped the feedback loop is open, so X relaxed at its open-loop speed, and Y
  crossed zero 455 ps after the bit boundary, 57 ps after the CK edge, with +111 mV of the wrong sign at
  the edge. The extracted X and Y wiring (53.5 and 35 fF) gave the last 25 ps: the schematic crossed at
  430 ps. The input pole, VBN and VBP (under 1 and 3.5 mV), the DAC cells and the series gates were ruled
  out, and with one cell at a time schematic only the preamplifier removed the errors.
- Fix: an NMOS with its gate at VDD across X and one across Y (10 um, 0.13 um, four fingers). X and Y sit
  about 0.3 V below VDD at every corner, so the clamps are off in normal use and conduct only when one
  side falls far below its level. Y then crosses at 365 to 370 ps, with 41 to 50 mV of the right sign at
  the edge, whatever the run length. PMOS diodes, NMOS diodes and PMOS switches gated from VBP gave 25 ps
  or less.
- The clamps cost bandwidth: 2.88 to 2.65 GHz at slow_hot with the cells extracted, 2.56 GHz on the
  macro, and gain at fast_hot 12.57 to 12.50 dB. A first drawing with single-finger halves made the pair
  rows taller and gave 2.557 GHz; four fingers keep the rows' height.
- At 600 mV the cells extracted decided every small bit right with 0 to 8 ps to spare at slow_hot, and
  the macro extracted decided one wrong (overload bench at 600 mV, slow_hot). The bench and the
  datasheet's input range stop at 300 mV, where the cells gave 28 to 33 ps to spare.

The top cell
------------

- GP and GN crossed the preamplifier 2.5 um apart on TopMetal2 and coupled by 9.4 fF, which took GP to
  54 fF. Fix: 12 um apart, mirrored about the axis: 43 fF.
- XP and XN on adjacent tracks over about 90 um coupled by 6 fF and reached 96 fF. Fix: VSS lines between
  and beside them, three tracks away: 87.9 and 88.1 fF, and the bandwidth at slow_hot from 2.72 to
  2.75 GHz before the clamps.
- YP's Metal3 run crossed VBN's riser, which the script's route check caught. Fix: the channel tracks
  reordered and the preamplifier's VDD dropped to the bottom strap.
- Three DRC errors (M4.b beside FBP's port, TV1.c at the supply label stack, V3/M4.c1 where a supply drop
  landed inside a strap). Fix: the pad turned, a 0.62 um pad, and one stack there.
- The top schematic alone lacked the block subcircuits for LVS. Fix: the configuration lists the six block
  files with it.
- On the macro the code-0 trip at fast_hot lay beyond the range bench's 40 mV, so the bench gave no
  figure. Fix: the end codes are bisected over +/-80 mV.
- The first cut put the offset midpoint at fast_hot at +9.4 mV against +5.2 mV with the cells alone,
  because DOUT's route ran beside SN's and SN's route ran beside the CK trunk. Fix: DOUT and DOUTB leave
  on Metal5 and SN and RN on Metal3.
- The macro is 0.036 mm2 against the plan's 0.02 mm2. The cells alone take 0.019 mm2, and the row of
  gates, preamplifier, latch and SR latch sets a width of about 210 um. X and Y take 96 and 66 fF on the
  macro (coupling to the other side counted twice) against the plan's 63 and 39 fF, which the
  preamplifier alone already exceeds with its overload clamps (71 and 46 fF).
- With the latch and SR latch mended, the macro still read +0.79 mV untrimmed at fast_hot (range bench),
  against -0.36 mV with the cells alone, and its pairs differed by 1.1 to 3.6 %: the DOUT route passed
  SN and RN while DOUTB passed neither (SN-DOUT 1.18 fF against RN-DOUTB 0.20 fF), YN took more from VDD,
  VBP and XP than YP did, and GN crossed more of the preamplifier's VDD and VBP wiring than GP. The
  preamplifier and the DAC extracted alone also carry more on XN, YN and GN (2.0, 1.0 and 0.8 fF), so
  mirroring the routes alone could not reach 1 %. Fix: RN meets mirrored copies of the supply risers and
  of the output routes that cross SN, the Y routes step 1 um away from the X routes, short VSS lines on
  the P side make up the cells' excess, and GP and GN cross 12 um from the axis. Every pair then agrees
  within 0.5 % (SN/RN -0.09 %, YP/YN -0.29 %, XP/XN -0.08 %, GP/GN -0.49 %), and the untrimmed offset is
  -0.19 to -0.32 mV over the corners. SN against RN moves the offset by about 2 mV a femtofarad.
- The route fault (the latch's SN trunk 1.1 um past its twin, +0.45 fF on SN) reads +2.67 mV untrimmed at
  fast_hot on the macro and fails ``offset_nominal``. LVS still matches.
- Result: CI on a clean clone of commit ca2ad16 (run R29) took 149.2 CPU minutes and 23 min 1 s, and
  commit 135f9d1 on the same machine right after it (run R30) 212.7 minutes and 34 min 2 s, so the macro
  drawn whole costs 70 % of the CPU of the signed-off design before it. The trim bench went from 91.4 to
  46.2 minutes and the cosimulation from 39.4 to 20.0.

Bench threads
-------------

- Six decks (ac, delay, noise, power, prbs, prbs2g) did not set ``num_threads=1``, while every other deck
  and every generated deck did. Fix: each sets it first in its control block. The ac bench at slow_hot
  gives the same gain and bandwidth to the last printed digit (13.07734 dB, 2.558479 GHz), and CI on
  commit ce178df (run R34) took 110.5 CPU minutes against 131.4 for commit d6c65d0 (run R33) in the same
  session, a difference that also holds the macro's delay row in place of its second PRBS run.
