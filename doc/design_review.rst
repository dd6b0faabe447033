Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete
cases through it by hand and with small scripts, and ran no circuit simulation. Each finding was fixed in
the plan first. A second reading of the plan and the specification added the cases R2-1 and R2-2, which
were also found without simulation. The changes made to the plan during design (PMOS bleeders in the
preamplifier, M2 and Mf at L = 0.2 um, a new SR latch, a 3 uA DAC unit) were reviewed in the same way by
a reviewer who had no part in them, by hand calculation and small scripts, which gave C-1 and C-2.
The changes made after that review have not been reviewed by anyone outside their design: M1 at
L = 0.2 um against the plan's 0.3 to 0.5 um, the StrongARM clocked directly from CK (its kickback
neutralization pair, added after the review, is gone again), the SR latch with two gates to DOUT, the
DAC reference VBD copied from the first tail, and the merging of extracted fingers
(``layout/merge.py``). The design notes give the reasons for each. The trim logic, its pins and the tester procedure
were read in the same way, with small Icarus scripts around the model, by a reviewer who had no part in
them, which gave T-1 to T-7. The plan for drawing the macro whole, and the modes after it, were reviewed in
the same way, which gave R4-1 to R4-5. The changes made while drawing the macro have not been reviewed
by anyone outside their design: the overload clamps across X and Y in the preamplifier, each DAC bit as
one device of summed width, the latch input pair in ABAB and BABA rows, and the bench changes for CPU
time (the product-rate bisection ahead of each staircase, 10 ps staircases, the delay deck at 5 ps). The table keeps the failing case, how bad it was, the fix, and the
test or run that now covers it. "Covered" means that test or run exists and runs in CI now, "not yet"
names what is missing, and the missing part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - A drift ramp of only +/-1.5 mV could not see a part that moves from -0.72 mV at 27 C to -1.86 mV
       at 105 C, so the figure went missing or clipped and a real 4 mV drift read the same.
     - blocks drift
     - Bisection over +/-8 mV, then a +/-0.25 mV ramp at 0.05 mV a decision. A missing crossing fails the
       run, and every temperature prints the bias voltage VBN as proof that it took effect.
     - Covered: trim bench (``trim.drift_mv``, ``trim.vbn_cold_mv``, ``trim.vbn_hot_mv``) on 20 samples;
       ``tests/test_measure.py`` has the 4 mV known answer and the no-crossing case.
   * - DR-2
     - A truncating search left the residual in [-step, 0), so one wrong vote under 0.54 mV of noise
       landed at -1.06 mV, and units copied with m shared one mismatch draw.
     - blocks residual
     - Half-step cell on in trim mode, so the residual is within half a step. Every DAC unit is its own
       instance.
     - Covered: residual row, 20 samples on transistors; the logic bench's cases at exactly 8 and 9 ones on
       every bit; the model record of 10,000 trims with 0.36 mV rms noise (``make model-record``, outside
       CI, worst residual 0.87 mV, none over 1.0 mV); the cosimulation rows.
   * - DR-3
     - Shunt gates alone fought the 50 ohm driver and passed a quarter of any upstream differential into
       the trim.
     - costs residual
     - Series gates from the pins, open in trim mode, and shunt gates to VCM on the preamplifier side.
     - Covered: the trim bench runs the search twice, with 0 and with 5 mV held by the driver, and the own
       row ``trim_isolation`` holds the code shift at 0 LSB.
   * - DR-4
     - A code blown as read did not restore the trial code (100111 gave 000111 and -25 mV).
     - blocks production trim
     - CODE = trial XOR 100000, and the DAC gets FUSE XOR 100000 in normal mode.
     - Covered: the trim bench ramps in normal mode with the DAC at FUSE XOR 100000 for FUSE = CODE; the
       logic bench checks the normal-mode DAC code with FUSE = CODE on every search; the cosimulation reads
       the residual with hs_trim itself driving the DAC from FUSE = CODE.
   * - DR-5
     - gm*R falls to about 0.6 of its tt value at fast_hot, so 14 dB at tt left 11.4 dB.
     - blocks gain
     - 15.5 dB at tt, L of 0.3 to 0.5 um in M1, M2 and Mf, the sizing reports all five corners. The
       second sizing moved M2 and Mf to L = 0.2 um for bandwidth, with X raised to 0.76 V so that every
       tail keeps 50 mV over its Vdsat at slow_cold, and aims at 15.2 dB at tt.
     - Covered: ac bench at every corner with its headroom margin; the sizing prints the corner gains.
   * - DR-6
     - Table 7.1's topology-3 damping carries CL where the node equations give C1, and CL missed the M2
       drains, R2 and the Mf gates, so the bandwidth came out at half.
     - blocks bandwidth
     - The damping comes from our own node equations, and C1 and CL hold every capacitance at X and Y.
     - Covered: sizing test against a numerical solve of the two nodes; bandwidth row.
   * - DR-7
     - Injecting on one Mf gate wire measured T/(2+T), which never reaches 1, so the margin always read
       180 degrees and a wrongly crossed loop could pass.
     - stability row vacuous
     - Both gate wires broken, balanced differential double injection, and the sign of T(0) checked first.
     - Covered: loop bench at every corner; tests of the margin code with a two-pole loop, a positive
       loop and a loop below unity gain; the planted fault ``feedback_crossed`` fails the stability row.
   * - DR-8
     - The delay budget added up to 300 ps while claiming 240, with nothing for extraction.
     - blocks delay after extraction
     - 245 ps at slow_cold on the schematic, 260 ps extracted, Y at 0.78 V or more at slow_cold.
     - Covered: delay row at every corner on the extracted latch and SR latch (229 ps at slow_cold and
       235 ps at slow_hot, run R5).
   * - DR-9
     - Running the transistor search at the logic's timing cost about 18,000 decisions in CI.
     - misses the 30 minute aim
     - One decision a bit in the transistor search.
     - Covered: the trim bench prints its decision count, and the README records the CI wall time.
   * - DR-10
     - A noiseless model gives 0 or 16 ones, so an "8 of 16" majority fault looks like "9 of 16".
     - logic fault invisible
     - Seeded noise in the model and directed cases at exactly 8 and 9 ones.
     - Covered: logic bench (0.36 mV rms seeded noise, DOUT forced to exactly 8 and exactly 9 ones on each
       bit); the planted fault ``majority_8_of_16`` fails ``logic_failures`` on the six exactly-8 cases.
   * - DR-11
     - A latch fault cannot fail the model's agreement row, because the model is fitted to the same latch.
     - fault misses its row
     - The latch fault fails delay, and a second entry with the same patch fails the model's own check.
     - Covered: the latch fault ``latch_cross_pair_quarter`` in ``signoff/hs_latch.toml`` fails delay, and
       its second entry ``latch_cross_pair_quarter_model`` in ``signoff/hopslice.toml`` fails the own row
       ``model_predicted_delay`` (800 ps at slow_hot, where the fitted latch makes no DOUT edge).
   * - DR-12
     - The simulator's integrated input noise reads about twice the true value, because the gain falls
       above the bandwidth.
     - noise row misjudged
     - Output noise integrated to 20 GHz and divided by the DC gain, with the series gates and rppd in.
     - Covered: noise bench.
   * - R2-1
     - Nothing measured the +/-20 mV trim range. A DAC 40 % short (+/-12.8 mV) still passes every row,
       because the 20 samples need only about 10 mV, and the plan's own -18 % drift leaves +/-17.5 mV
       at -40 C.
     - production parts left untrimmed
     - The DAC unit is sized for about +/-26 mV at tt, and the range bench finds the trip point at codes 0
       and 63 on transistors at every corner.
     - Covered: own row ``trim_range`` (``range.min_mv`` at least 20 mV at every corner).
   * - R2-2
     - The binding rows could pass on schematics with estimated wire loads while the specification binds
       them on extracted transistors, and no configuration ran DRC or LVS.
     - rows signed off on the wrong netlist
     - Once drawn, hs_preamp, hs_latch and hs_srlatch enter every bench as extracted netlists through their
       layout key, and each gets a configuration of kind analog for DRC and LVS. Until then every binding
       row stays in the pending list.
     - Covered: the three cells are drawn by ``layout/draw.py`` and every bench of
       ``signoff/hopslice.toml`` simulates their extraction; ``signoff/hs_preamp.toml``,
       ``signoff/hs_latch.toml`` and ``signoff/hs_srlatch.toml`` run DRC, LVS and their rows.
   * - C-1
     - The slow-corner X and Y levels were worked out with the old 63 uA a side of DAC current. With the
       3 uA unit (94.5 uA a side) and wcs resistors, Y came to about 0.771 V at slow_cold, under the
       0.78 V that the StrongARM needs, and both levels are small differences of large currents.
     - costs margin
     - The sizing carries the 3 uA unit and sets R1 from it (748 ohm). The ac bench prints X and Y at
       every corner.
     - Covered: ``ac.x_level_mv`` and ``ac.y_level_mv`` (0.782 V and 0.796 V at slow_cold). Y at slow_hot
       is 0.779 V, which the plan's window does not cover.
   * - C-2
     - M2 at L = 0.2 um with X lower than designed put the M2 tail at or into triode at slow_cold,
       breaking the 50 mV rule that DR-5 set.
     - blocks the plan's headroom rule
     - R1 lowered with the C-1 fix, so X rises and the M2 tail drain with it.
     - Covered: ``ac.headroom_mv`` is 51 mV at slow_cold.
   * - R3-1
     - The ac bench read 13 device parameters by instance name and the noise bench the latch pair's gm.
       Extraction renumbers devices, so the runs on drawn cells would be void.
     - blocks gain, bandwidth and noise once drawn
     - Benches probe nets only. The ac bench prints the levels of S1, S2, SF, X and Y and a post script
       takes the headroom against Vdsat figures of a schematic run (``benches/vdsat.csv`` with its
       generator). The noise bench takes the latch term from a generated, renamed schematic copy of the
       latch (``benches/hs_latch_schematic.inc``), and its figure is named ``latch_schematic_mv``.
     - Covered: ac and noise benches on the extracted preamplifier and latch in ``signoff/hopslice.toml``;
       the rebuilt check compares the copy with the latch schematic.
   * - R3-2
     - The circuit faults patched only the schematics, while the benches simulate the extracted layout.
     - faults uncaught
     - Each circuit fault patches ``spice/`` and ``layout/draw.py`` alike, with build ``make layout``.
     - Covered: ``tests/faults/feedback_crossed.patch`` fails stability (run R8), and
       ``tests/faults/latch_cross_pair_quarter.patch`` fails delay (run R11): DOUT makes no edge at
       slow_hot, which the delay bench reports as one period, a lower bound, and 380 ps at slow_cold. Its
       second entry fails the model's predicted delay.
   * - R3-3
     - Decision memory biases a majority vote taken at the product's clock rate.
     - signs off falsely
     - The trim bench runs the search with CK at the TCLK rate (4 ns) and the slow staircases at
       1.25 GHz, and the own row ``decision_memory`` bounds the mixed width at 0.5 mV.
     - Covered: trim bench on 20 samples. The bench found that the memory of the earlier chain was held
       in the SR latch's stored state and did not decay at 4 ns; with the new SR latch the mixed width is
       0 mV on every sample (run R8, see the design notes). The cosimulation runs the search with CK at
       the TCLK rate at every corner and on three samples, as the datasheet's procedure states.
   * - R3-4
     - CI grows past the 30 minute aim with extraction, the analog configurations and the faults.
     - misses the CI aim
     - One ngspice session a trim sample driven step by step, continuous transients for the bisections
       and the search, retries that keep 21 points, and the four configurations run concurrently.
     - Covered: the README records the CI wall and CPU time.
   * - R3-5
     - 255 ps on the schematic left 17.6 % for extraction, and the wire loads between cells would have
       vanished from every netlist once the cells were drawn.
     - blocks delay after extraction
     - The chain is redesigned for 235 ps or less on the schematic at every corner, and the nets between
       separately drawn cells keep their estimated loads in ``hs_wires``.
     - Covered: delay row on the extracted latch and SR latch at every corner, in ``signoff/hopslice.toml``,
       ``signoff/hs_latch.toml`` and ``signoff/hs_srlatch.toml``.
   * - R4-1
     - Wake-up from power-down at slow_cold with a part trimmed near full scale: VBD, pulled to VSS in
       power-down, drives about 4.5 pF of unit gates from 25.5 uA, so it slews for 70 to 100 ns and VBN
       settles behind 2 kohm in about 28 ns. At 100 ns the unit current is 0.35 to 0.72 of final, and a
       wake-up row at FUSE 000000 passes with the DAC dead.
     - blocks the planned wake-up row
     - VBD kept charged through power-down with the units cut off by their steering switches, or another
       way shown; wake-up budget 200 ns; the row runs at codes 0 and 63 with the offset each cancels.
     - Not yet, next step: power-down is not built.
   * - R4-2
     - Two full preamplifiers behind one hs_tgate halve the input pole at slow_hot from about 6.7 to
       3.35 GHz, which gives 2.38 to 2.63 GHz from the pins.
     - blocks the two-channel bandwidth
     - The input capacitance on each pin is budgeted so that the pole stays near 6.7 GHz.
     - Not yet, next step: the two-channel version is not built.
   * - R4-3
     - The CI budget did not add up: 20 samples at the fewest trim decisions seen cost 53 CPU minutes, and
       the macro's rows and three more cell configurations add more, about 90 to 113 minutes on 2 cores.
     - CI over its time on a 2-core machine
     - Cheaper decisions and fewer: each DAC bit as one device of summed width, shorted dummies left out
       of the merged netlists, each residual staircase behind a bisection at the product rate so that it
       no longer retries, staircases at 10 ps and the delay deck at 5 ps. The budget is a ratio to commit
       135f9d1 measured on one machine.
     - Covered: the README's per-bench CPU table and the two clean-clone runs beside each other.
   * - R4-4
     - A power-down row that averages the bench's vdd source counts IREF's 100 uA whatever the macro does,
       and a macro that opens every path from IREF leaves the ideal source with no DC path.
     - row unmeetable, or a void run
     - The macro's own VDD pin measured through a 0 V source apart from IREF's source; IREF keeps a
       defined path in power-down at a stated pin voltage.
     - Not yet, next step: power-down is not built.
   * - R4-5
     - Once the top cell is listed with its layout, the flat extraction renames sub-cell nets (xpre/s1
       becomes xpre_s1), so probes of inner nets fail and the ac bench gives no gain or bandwidth.
     - blocks gain and bandwidth on the macro
     - Every probe of an inner net follows the extracted macro's names. signoff renames a deck's
       v(xdut.xpre.s1) to v(xdut.xpre_s1) when the top cell is listed, the command benches probe only
       top-level nets, and the loop bench moves the feedback pair's gates to their own nets in a copy of
       the extracted macro.
     - Covered: every bench of ``signoff/hopslice.toml`` runs on the extracted macro in CI; a probe of a
       net that is not there voids the run (tried with a bench that probes a missing net).
   * - T-1
     - A tester that raises START just after a TCLK edge and waits 124 cycles from there reads before the
       logic's edge 124, which counts from the first edge that samples START. It gets DONE = 0 and CODE =
       000000, the unblown value, so a part blown from that read leaves untrimmed and nothing shows it.
       A START inside the first flop's setup time moves DONE one edge later again.
     - blocks production trim
     - The datasheet counts from the tester's own START: START held until after edge 2, DONE checked
       high and CODE read at edge 127, a part whose DONE is low there fails.
     - Covered: three tester cases of the logic bench (START 10 ps before an edge, mid-cycle and 10 ps
       after an edge) read at edge 127; a scratch copy reading at edge 124 failed all three.
   * - T-2
     - A second search after a finished one leaves the old DONE and CODE on the pins for two edges after
       START, so a tester polling DONE at once blows the previous part's code.
     - documentation
     - The datasheet says DONE is not polled before edge 5.
     - Covered: the logic bench's restart cases require DONE low from the third edge after the edge that
       samples START.
   * - T-3
     - A START pulse shorter than a TCLK period can fall between two edges; no search runs, and a tester
       that reads CODE without DONE blows 000000.
     - documentation
     - START held high until after edge 2, and DONE checked before CODE is read (T-1).
     - Not covered by a bench case; the datasheet states the rule.
   * - T-4
     - In operation RST_N low holds the DAC at mid-scale whatever the fuses hold, so a system that keeps
       RST_N low loses the trim. Moving the override into the trim branch alone would leave the DAC
       unknown in the reset test, which holds FUSE unknown.
     - documentation
     - The datasheet says RST_N must stay high in operation.
     - Covered: the logic bench's case of a fused part in reset checks the DAC at FUSE XOR 100000 with
       RST_N high and at 100000 with it low.
   * - T-5
     - TRIM_EN dropped for 40 cycles during a search with 8 mV on the pins gave a code 7 steps off, with
       DONE high.
     - documentation
     - The datasheet keeps TRIM_EN high from before reset release until CODE is read.
     - Not covered by a bench case.
   * - T-6
     - With DOUT frozen, for example CK not running during trim, the search ends at an end code (011111 or
       100000), which blown puts the offset about 21 mV off.
     - documentation
     - The datasheet states CK at the TCLK rate during trim and rejects parts at the end codes.
     - Not covered by a bench case.
   * - T-7
     - The first draft of the datasheet had no tester procedure, while R3-3's fix relies on it to fix the
       CK rate during trim.
     - documentation
     - The procedure is written in TCLK edges with the rules of T-1 to T-6.
     - Covered: ``doc/datasheet.rst``, Trim procedure.
   * - DS-1
     - The datasheet left unstated that its extracted figures need each device's fingers joined, and
       its overload sentence CK at mid-bit.
     - documentation
     - The datasheet states both.
     - Covered: ``doc/datasheet.rst``, Results and Operating conditions; runs R31 and R32 are outside CI.
