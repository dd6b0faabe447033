# Hopslice

Hopslice is a trimmed clocked decision circuit for the receive path of an optical link. It samples a
1.25 Gb/s NRZ stream from the limiting stage once a bit, at 8 mV peak differential, and gives a CMOS
decision. An inductorless Cherry-Hooper preamplifier with active feedback lifts the input above the
offset and noise of a StrongARM latch, an SR latch holds the decision, and a 6-bit current DAC at the
preamplifier's X nodes cancels the input offset. The trim code is found in production by a
successive-approximation search in synthesised logic (hs_trim) and kept in fuses. The macro is built on
IHP SG13G2 at 1.2 V with sg13_lv MOS devices, rppd resistors and cap_cmim capacitors. The datasheet,
with the tester procedure, is `doc/datasheet.rst`.

```
                TRIM_EN                                     CK
                   |                                         |
INP/INN --> hs_tgate (series gates open, --> hs_preamp ==Y==> hs_latch (StrongARM, clocked from CK) --> hs_srlatch --> DOUT/DOUTB
            preamp side shorted to VCM)      X ^                                                                     |
                                               | current injection                                                   |
                                            hs_dac <-- D5..D0, HALF <-- hs_trim (SAR on TCLK) <-- DOUT ---------------+
                                                                          ^     |
                                        TRIM_EN, TCLK, RST_N, START, FUSE[5:0]   +--> CODE[5:0], DONE
IREF --> hs_bias (cascode mirrors: preamp tails and bleeders, DAC unit reference VBD, VCM)
```

## Results

The macro is drawn whole: the six analog cells and the top cell are drawn by one script, and every bench
of `signoff/hopslice.toml` simulates the whole macro extracted (capacitance only, fingers merged), which
signoff reports as the configured netlist. Each cell's own configuration simulates that cell extracted
with the other blocks as schematics. Mismatch rows are 20 fixed-seed samples at tt. Every figure below
is from run R29 but the hopslice_macro row, which is from run R34.

- R29: `bash .ci/run` on a clean clone of commit ca2ad16 with an empty HOME (2026-12-20), with nothing
  else running on the machine. It ended SIGNOFF PASS for all eight configurations and caught the six
  planted faults.
- R24: `make model-corners` on commit 2ae9384 (the parameter sets under `model/corners/`).
- R25: `make gain-plot` on commit 2ae9384 (`doc/gain_frequency.png`).
- R26: `signoff sim benches/ck.toml ck_load --corner tt` on commit 2ae9384 (the CK pin's load).
- R27: `make model-plot` on commit e991af9 (`doc/model_delay.png`).
- R28: `make model-record` on commit 685bc87 (`doc/model_record.csv` and `doc/model_record.png`).
- R22, R23 and R30: `bash .ci/run` on clean clones of commit 135f9d1, for the run time below.
- R31 and R32: `signoff sim` runs on commit 413f55e behind two conditions that the datasheet states
  (its Results and Operating conditions).
- R34: `bash .ci/run` on a clean clone of commit ce178df with an empty HOME (2026-12-21), with nothing
  else running on the machine. It ended SIGNOFF PASS for all eight configurations, and the worst-case
  figure of every row of `signoff/hopslice.toml` equals R29's.

| row | limit | range over the corners or samples | worst | met | view | run |
|---|---|---|---|---|---|---|
| gain | >= 12 dB | 12.50 to 14.02 dB | 12.50 dB (fast_hot) | yes | extracted macro | R29 |
| bandwidth | >= 2.5 GHz | 2.56 to 3.66 GHz | 2.56 GHz (slow_hot) | yes | extracted macro | R29 |
| bandwidth_stretch | >= 3.5 GHz (printed only) | 2.56 to 3.66 GHz | 2.56 GHz (slow_hot) | no | extracted macro | R29 |
| stability | >= 45 deg | 47.5 to 75.5 deg | 47.5 deg (slow_cold) | yes | extracted macro | R29 |
| noise | <= 0.6 mV rms | 0.26 to 0.34 mV | 0.34 mV (slow_hot) | yes, an estimate from .noise | extracted macro | R29 |
| function_typical, errors, bits | 0 errors over >= 100 bits | 0 errors of 127 at every corner | 0 | yes | extracted macro | R29 |
| errors_2g_stretch, bits_2g_stretch | printed only | 0 errors of 127 at every corner | 0 | yes | extracted macro | R29 |
| delay | <= 300 ps | 105 to 226 ps | 226 ps (slow_hot) | yes | extracted macro | R29 |
| power | <= 8 mW at tt | 3.83 mW | | yes | extracted macro | R29 |
| offset_before | <= 20 mV | 0.02 to 6.91 mV | 6.91 mV (sample 7) | yes | extracted macro | R29 |
| residual | <= 1.0 mV | 0 to 0.65 mV | 0.65 mV (sample 14) | yes | extracted macro | R29 |
| drift | <= 3.0 mV | 0.05 to 1.55 mV, every sample | 1.55 mV (sample 6) | yes | extracted macro | R29 |
| model_delay | <= 15 % | 3.0 to 6.7 % | 6.69 % (fast_cold) | yes | model against the extracted macro | R29 |
| logic_failures, logic_cases | 0, >= 100 | 0 failures over 163 searches | 0 | yes | RTL around the model | R29 |
| reset_unknown, reset_outputs | 0, >= 13 | 0 unknown of 14 output bits | 0 | yes | RTL | R29 |
| flow_violations, flow_slack_slow, flow_slack_fast, flow_derate | 0, >= 0 ns, >= 0 ns, >= 5 % | 0 violations, 0.28 ns at slow, 0.12 ns at fast, 5 % | | yes | placed and routed | R29 |
| hopslice_macro: delay | <= 300 ps | 105 to 226 ps | 226 ps (slow_hot) | yes, SIGNOFF PASS | extracted macro | R34 |
| hs_tgate: gain, bandwidth | >= 12 dB, >= 2.5 GHz | 12.50 to 14.02 dB, 3.44 to 4.90 GHz | 3.44 GHz (slow_hot) | yes, SIGNOFF PASS | extracted cell | R29 |
| hs_bias: gain, bandwidth | >= 12 dB, >= 2.5 GHz | 12.50 to 14.02 dB, 3.41 to 4.84 GHz | 3.41 GHz (slow_hot) | yes, SIGNOFF PASS | extracted cell | R29 |
| hs_preamp: gain, bandwidth | >= 12 dB, >= 2.5 GHz | 12.50 to 14.02 dB, 2.77 to 3.95 GHz | 2.77 GHz (slow_hot) | yes, SIGNOFF PASS | extracted cell | R29 |
| hs_dac: trim_range | >= 20 mV | 22.54 to 32.30 mV | 22.54 mV (slow_cold) | yes, SIGNOFF PASS | extracted cell | R29 |
| hs_latch: delay | <= 300 ps | 93 to 207 ps | 207 ps (slow_cold) | yes, SIGNOFF PASS | extracted cell | R29 |
| hs_srlatch: delay | <= 300 ps | 94 to 224 ps | 224 ps (slow_cold) | yes, SIGNOFF PASS | extracted cell | R29 |
| trim_range (own) | >= 20 mV | 22.62 to 32.23 mV | 22.62 mV (slow_cold) | yes | extracted macro | R29 |
| offset_nominal (own) | <= 0.5 mV | 0.19 to 0.32 mV, every one negative | 0.32 mV (slow_hot) | yes | extracted macro | R29 |
| overload_errors, overload_small_bits (own) | 0, >= 14 | 0 errors of 14 at every corner | 0 | yes | extracted macro | R29 |
| decision_memory (own) | <= 0.5 mV | 0 mV on every sample | 0 mV | yes | extracted macro | R29 |
| trim_isolation (own) | 0 LSB | 0 on every sample | 0 | yes | extracted macro | R29 |
| antenna (own) | 0 | 0 on the macro and the six cells | 0 | yes | layout | R29 |
| model_predicted_delay (own) | <= 300 ps | 98 to 219 ps | 219 ps (slow_hot) | yes | model | R29 |
| cosim_done (own) | <= 124 TCLK cycles | 124 at every corner | 124 | yes | RTL in the extracted macro | R29 |
| cosim_residual (own) | <= 1.0 mV | 0.10 to 0.25 mV | 0.25 mV (tt) | yes | RTL in the extracted macro | R29 |
| cosim_residual_mismatch (own) | <= 1.0 mV, 3 samples | 0.05 to 0.35 mV | 0.35 mV (sample 3) | yes | RTL in the extracted macro | R29 |

The untrimmed offset includes the half step that the untrimmed code leaves by design (0.36 to 0.52 mV),
and the end-code midpoint, which does not, is +0.08 to +0.31 mV. The six planted faults are caught (R29):
the feedback pair crossed fails stability (0 degrees at every corner), the input pair's gates swapped in
the layout fail lvs, the latch's cross pair at a quarter of its width fails delay (194 to 413 ps, two
corners over the limit) and the model's predicted delay (204 to 586 ps, three corners over), the SN
trunk drawn 1.1 um past its twin fails offset_nominal (0.30 to 2.67 mV, four corners over), and the
majority taking 8 of 16 fails the logic bench (6 failed checks, the exactly-8 case of each bit).

The model record (R28, outside CI) ran hs_trim around the model at tt through 10,000 trims with 0.36 mV
rms of noise and part offsets uniform over +/-20 mV: the residual has a mean of 0.007 mV and a sigma of
0.29 mV, the worst is 0.87 mV, and no trim left more than 1.0 mV. DONE rose at edge 124 in every trim.

The sizing, given the X and Y wiring of the extracted preamplifier (71.0 and 46.2 fF with the overload
clamps, coupling to the other side counted twice), predicts 2.61 GHz at slow_hot (`python3 -m sizing
--extracted`). On the macro X and Y carry 96 and 66 fF, counted the same way: the DAC, the latch's
inputs and the routes add the rest, and the macro's ac bench gives 2.56 GHz there (R29).

Still open, and listed in `signoff/pending`: the macro is 0.036 mm2 against the plan's 0.02 mm2, and X
and Y carry 96 and 66 fF against the plan's 63 and 39 fF (the preamplifier alone exceeds them), so the
bandwidth at slow_hot keeps 2 % over 2.5 GHz where the plan aimed at 10 %. The plan's next step is not
built and stands there too: the power-down mode, the two-channel version at 2.5 Gb/s and its locked
limits, the front end's margin for two samplers, and the revised forms of offset_nominal and
trim_isolation.

Earlier runs named in the design notes:

- R5: `make check` on the work tree of commit f154726 (2026-12-20).
- R8: `bash .ci/run` on a clean clone of commit 0813f4d with an empty HOME.
- R9: `signoff sim signoff/hopslice.toml range --corner slow_cold` on the work tree that became commit
  a89a0e6, after the range bench's read check was mended.
- R10: `signoff sim benches/crossed.toml range --corner ss_bcs_cold` on the same tree.
- R11: `signoff run signoff/hs_latch.toml --only faults` on commit b646b26 with the delay bench of
  a89a0e6.
- R12: `bash .ci/run` on a clean clone of commit 6e5a48a with an empty HOME (2026-12-20).
- R13: `bash .ci/run` on a clean clone of commit 838687f with an empty HOME (2026-12-20), after a
  tidy-up of the layout script that leaves the GDS unchanged.
- R14: `bash .ci/run` on a clean clone of commit bb1d46c with an empty HOME. The flow bench failed under
  `make check` (design notes, Trim logic and flow); every other row and all five faults passed, with the
  figures of R15.
- R15: `bash .ci/run` on a clean clone of commit adbd41a with an empty HOME (2026-12-20), with nothing
  beside the clone.
- R16: `make gain-plot` on commit 0c74a31 (`doc/gain_frequency.png`).
- R17: `make model-corners` on commit ad47e32 (the parameter sets under `model/corners/`).
- R18: `make model-record` on commit 110df02 (`doc/model_record.csv` and `doc/model_record.png`).
- R19: `make model-plot` on the work tree that became commit 110df02 (`doc/model_delay.png`).
- R20: `bash .ci/run` on a clean clone of commit 1e0e9f7 with an empty HOME (2026-12-20), with nothing
  beside the clone, after the trim and cosimulation benches were made to share their read of a
  decision. It ended SIGNOFF PASS for all four configurations and gave every figure of R15 again. Every
  figure in the table below is from R20.
- R21: `bash .ci/run` on a clean clone of commit 777562b with an empty HOME (2026-12-20), with nothing
  beside the clone, after the benches took their CPU clock and run folder from one helper. It ended
  SIGNOFF PASS for all four configurations, caught the five faults and gave every figure of R20 again.

## Preamplifier sizing

The preamplifier is sized by the gain-bandwidth method of H. Wang's thesis ("Precision Frequency and
Phase Synthesis Techniques in Integrated Circuits for Biosensing, Communication and Radar", California
Institute of Technology, 2009, chapter 7): A*wn^2 contours over the two forward devices under noise and
offset bounds and a bound on the input pole. PMOS bleeders carry most of the pair current past R1 and
R2, so the X and Y levels fix the resistors, and the feedback pair is the widest that keeps the gain at
every corner. The damping of the common-source feedback topology comes from our own node equations. The sizing is in
`sizing/`, and `python3 -m sizing` prints the sizes that `spice/hs_preamp.spice` carries and its gain and
bandwidth at the five corners.

![Gain-bandwidth contours](doc/gain_bandwidth_contours.png)

## Pins

| pin | direction | function |
|---|---|---|
| INP, INN | in | data, 8 mV peak differential and more, common mode VDD - 0.3 V, from 50 ohm |
| CK | in | 1.25 GHz sampling clock, CMOS swing, through 50 ohm; evaluation starts at its rising edge |
| IREF | in | 100 uA reference current sunk into the macro |
| TRIM_EN | in | trim mode: inputs isolated and shorted to VCM, DAC fed by the search, half-step DAC cell on |
| DOUT, DOUTB | out | decision, 1 when INP > INN, CMOS, 20 fF load each |
| TCLK, RST_N, START | in | trim logic clock (up to 250 MHz), asynchronous reset (active low), start of the search |
| FUSE[5:0] | in | stored code, two's complement; 000000 is the untrimmed part |
| CODE[5:0], DONE | out | code found by the search, in the same form, to be blown as read, and its valid flag |
| VDD, VSS | | 1.08 to 1.32 V, -40 to 105 C |

## Blocks

| cell | file | function |
|---|---|---|
| hs_bias | `spice/hs_bias.spice` | low-voltage cascode reference from IREF giving VBN for the preamplifier tails, VBD for the DAC units from a copy of the first tail, VBP for the bleeders from a PMOS low-voltage cascode, and VCM = VDD - 0.3 V |
| hs_tgate | `spice/hs_tgate.spice` | PMOS series gates from the pins, open in trim mode, and shunt gates to VCM |
| hs_preamp | `spice/hs_preamp.spice` | Cherry-Hooper amplifier, common-source active feedback, PMOS bleeders at X and Y, overload clamps across X and across Y; FBP and FBN are the feedback gates, tied to the outputs at the top level |
| hs_dac | `spice/hs_dac.spice` | six binary-weighted bits steered to XP or XN, each written as one device of summed width (the drawn units merged), half-step cell for trim mode |
| hs_latch | `spice/hs_latch.spice` | StrongARM latch, tail and precharge driven from CK |
| hs_srlatch | `spice/hs_srlatch.spice` | SR latch with two gates to DOUT on both edges and a minimum keeper |
| hopslice | `spice/hopslice.spice` | analog top level, the LVS reference of the drawn macro; D5..D0 and HALF are its pins from hs_trim |
| hs_trim | `rtl/hs_trim.sv` | SAR trim search with a 16-sample majority a bit, DOUT and START synchronisers, CODE = trial XOR 100000, DAC = FUSE XOR 100000 in normal mode; placed and routed by the kit's stock OpenROAD flow (`flow/`) |
| hs_model | `model/hs_model.sv` | real-number model of the macro, one parameter set a corner under `model/corners/`, fitted by the model bench |

## Layout

`layout/draw.py` draws the six analog cells and the top cell hopslice with the kit's PCells and straight
wires, run by `make layout` in the Python that carries the klayout module ($PYTHON_EXE), and writes the
macro's LEF abstract beside the GDS under `build/`. Devices sit in rows, each terminal is taken by a
straight stub to a Metal4 trunk in the channel between rows, and the two rows around a channel take their
stubs on Metal3 and Metal5.

- The preamplifier's M1, M2 and Mf pairs are cross-quads of halves, with a dummy finger at each end of
  the M1 rows. The bleeders are cross-quads in two PMOS rows above them, and R1 and R2 of both sides
  interleave between two dummy bars.
- The StrongARM's input pair is drawn as quarters in ABAB and BABA rows with a dummy finger at each
  end. The latch and the SR latch are mirrored about one axis, and CK runs between SN and RN with CK
  shields above SN and below RN.
- The DAC's 64 units (63 and the half-step unit) form an 8 x 8 common-centroid array inside a ring of
  dummy units, every bit point-symmetric about the centre but bit 0 and the half step, which sit beside
  it as mirror images. XP and XN leave on trunks of equal span between VSS shields.
- The series gates of the two sides are mirrored, the shunt gates beside them. In the bias the reference
  device and the tail copies are single fingers interleaved between dummies, each cascode in a row of
  its own, and the MIM capacitors lie over the resistors and ties.
- The macro (231.25 by 156.00 um, 0.036 mm2) carries the signal from left to right along its horizontal
  axis: gates, preamplifier (turned so that its ports face the latch), latch and SR latch, with the DAC
  under the X nodes and the bias beside it. Every differential route is mirrored about the axis, the
  bias lines run between VSS shields, VDD and VSS are TopMetal1 straps at the top and bottom edges, and
  every pin sits on the boundary. Each differential pair of the extracted macro agrees within 0.5 %.

Magic writes every finger as a device of its own. `layout/merge.py` joins the fingers of each device again
and leaves out dummies shorted on one net, and the benches simulate that netlist, which signoff checks
against the schematic and Magic's capacitance (capacitance only). `python3 layout/pairs.py` prints the
extracted capacitance of each differential pair of the cells.

![hopslice](doc/layout_hopslice.png)

| hs_tgate | hs_preamp | hs_dac | hs_latch | hs_srlatch | hs_bias |
|---|---|---|---|---|---|
| ![hs_tgate](doc/layout_hs_tgate.png) | ![hs_preamp](doc/layout_hs_preamp.png) | ![hs_dac](doc/layout_hs_dac.png) | ![hs_latch](doc/layout_hs_latch.png) | ![hs_srlatch](doc/layout_hs_srlatch.png) | ![hs_bias](doc/layout_hs_bias.png) |

The pictures are written by `make layout-png`.

## Verification

The benches are plain ngspice decks in `benches/`, and the trim, range, model, cosimulation, logic, reset,
flow and antenna benches are command benches in `hopslice/`. Every row of the specification, and the rows
of our own, is held by `signoff`, the project's sign-off command. It is a tool this project needs on the
machine (it is not in the repository). Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, with its reason.

| configuration | kind | what it holds |
|---|---|---|
| `signoff/hopslice.toml` | models | every locked row of the whole circuit on the macro extracted whole, the model, the trim logic's benches and flow, the own rows, the feedback fault, the model's latch fault, the route fault and the majority fault |
| `signoff/hopslice_macro.toml` | analog | DRC, LVS and the LEF check of the macro, and the delay row on it at every corner |
| `signoff/hs_tgate.toml`, `signoff/hs_bias.toml` | analog | DRC, LVS, and gain and bandwidth with that cell extracted and the other blocks as schematics; the input pole and the bias levels are printed |
| `signoff/hs_preamp.toml` | analog | DRC, LVS, and gain and bandwidth on the extracted preamplifier; the layout fault |
| `signoff/hs_dac.toml` | analog | DRC, LVS, and the DAC's reach through the range bench on the extracted DAC |
| `signoff/hs_latch.toml` | analog | DRC, LVS, and the delay on the extracted latch; the latch fault |
| `signoff/hs_srlatch.toml` | analog | DRC, LVS, and the delay on the extracted SR latch |

| bench | rows | what it does |
|---|---|---|
| ac | gain, bandwidth | from the pins through the series gates, latch in reset as load; prints the levels of S1, S2, SF, X and Y, and `hopslice/headroom.py` takes the smallest Vds - Vdsat against `benches/vdsat.csv` (schematic Vdsat figures with their generator) |
| loop | stability | both feedback gate wires broken, balanced double injection, sign of T(0) first; on the macro `hopslice/loop.py` moves the feedback pair's gates to their own nets in a copy of the extracted netlist |
| noise | noise | preamplifier output noise to 20 GHz over the DC gain, plus the latch pair's noise at its evaluation bias over the preamplifier gain, from a generated schematic copy of the latch (`benches/hs_latch_schematic.inc`); an estimate, because ngspice devices are silent in transient |
| prbs, prbs2g | function_typical, errors, bits and the 2 Gb/s stretch rows | whole circuit, 10-bit lead-in and 127 bits of PRBS7 at 8 mV, compared bit by bit |
| overload | overload_errors, overload_small_bits | runs of 1, 2, 3, 4, 6, 8 and 16 bits of 300 mV of each sign, each followed by one 8 mV bit of the other sign (`hopslice/overload.py` writes the stimulus and counts) |
| delay | delay | CK to DOUT with 8 mV held and flipped every bit, the worse edge; a CK edge that gets no DOUT edge before the next one counts as one period, a lower bound, and is counted in `delay.missed_edges` |
| power | power | PRBS7 at tt, DAC at full scale |
| trim | offset_before, residual, drift, decision_memory, trim_isolation | one ngspice session a mismatch sample, driven step by step: the offset by bisection, the SAR search in trim mode with CK at 250 MHz (one decision a bit, and again with 5 mV held by the driver), then at 27, -40 and 105 C a bisection at 1.25 GHz for the lower edge of the trip point and the residual on a slow staircase from 0.4 mV below it; a staircase that does not start at two 0s and end at two 1s doubles its step and runs again, at most three times |
| range | trim_range, offset_nominal | trip points at DAC codes 0 and 63, and the untrimmed offset at code 100000, at every corner |
| pole, bias | printed only | the input pole from the source to the preamplifier gates, and the four bias levels |
| antenna | antenna | the kit's antenna deck on the top cell and the six drawn cells |
| model | model_delay, model_predicted_delay | block runs at the corner (Y against input and DAC code, the chain's delay over 2 to 32 mV in one transient), a fit of gain, bandwidth, offset, DAC step, half step, the StrongARM's t0, tau and saturation and the SR latch delays, then the model in Icarus against the transistor chain's delay at 8 mV from the delay deck |
| logic | logic_failures, logic_cases | hs_trim around the model at tt in Icarus, CK at the TCLK rate, 0.36 mV rms seeded noise: 120 noisy and 24 noiseless searches over +/-20 mV, exactly 8 and exactly 9 ones on every bit, three restarts and a reset mid-search; code, DONE at edge 124, CODE and the normal-mode DAC with FUSE = CODE checked on every search |
| reset | reset_unknown, reset_outputs | hs_trim in Icarus with RST_N low and X on every other input, TCLK stopped, unknown and running; the 14 output bits must be known |
| flow | flow_violations, flow_slack_slow, flow_slack_fast, flow_derate | the kit's stock OpenROAD flow on hs_trim at 4 ns, slow and fast corners, 5 % derate, read from the flow's own reports |
| cosim | cosim_done, cosim_residual, cosim_residual_mismatch | hs_trim through d_cosim in ngspice on the transistor circuit, CK at the TCLK rate: DONE's count, then the normal-mode offset at FUSE = CODE on the trim bench's staircase (a second session, see the design notes) |

Every deck prints the CPU time of its ngspice, and every command bench its `cpu_s`, so
`python3 -m hopslice.runtime build/signoff --total-cpu-s N` writes the run-time table below from a
sign-off run.

The planted faults are patches under `tests/faults/`, applied by signoff to a copy, whose build remakes
the layout:

| fault | configuration | must fail |
|---|---|---|
| `feedback_crossed.patch`: the feedback pair crossed the wrong way, in the schematic and the layout | hopslice | stability |
| `latch_cross_pair_quarter.patch`: the StrongARM's cross-coupled NMOS pair at a quarter of its width, in the schematic and the layout | hs_latch | delay |
| `layout_gate_swap.patch`: the gate connections of the input pair swapped in the layout | hs_preamp | lvs |
| `latch_cross_pair_quarter.patch`, second entry | hopslice | model_predicted_delay |
| `layout_route_asymmetry.patch`: the latch's SN trunk drawn 1.1 um past its twin, +0.45 fF on SN, a slip that LVS does not see | hopslice | offset_nominal |
| `majority_8_of_16.patch`: the bit cleared on 8 or more ones of 16 | hopslice | logic_failures |

Every bias is mirrored from IREF, so there is no self-biased block and no start-up row. The preamplifier's
feedback loop is the only feedback amplifier, and the loop bench shows its margin at every corner.
The crossings of process, supply, temperature and passives that the locked corners leave out are in
`benches/crossed.toml` and run outside CI by `make crossed`; their results in the design notes are from
the circuit before the macro was drawn whole and have not been rerun on it.

## Use

On a fresh machine with ngspice, Magic, Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python
module in `$PYTHON_EXE` and `signoff`:

```
make setup slice     # PRBS7 slice at tt: prints the errors and the clock to output delay
make setup check     # unit tests, then signoff run on every configuration, concurrently
make crossed         # the crossed corners, outside CI
make model-corners   # the model bench at every corner, rewriting model/corners/
make model-record    # 10,000 trims of hs_trim around the model at tt, doc/model_record.*
make model-plot      # delay against input amplitude at tt, transistors and model
make gain-plot       # gain against frequency at the five corners
python3 -m sizing --extracted   # sizing, then its bandwidth with the extracted X and Y wiring
signoff sim benches/ck.toml ck_load --corner tt   # the CK pin's load on the extracted macro
```

`bash .ci/run` is what CI runs: it installs the system and Python packages and then runs `make check`.

## Run time

A decision costs the time its ngspice spends evaluating devices, and the trim bench, the cosimulation
and the model bench make most of them. Each DAC bit is simulated as one device, the merged netlists
leave out shorted dummies, each residual staircase follows a bisection at the product rate so that it no
longer retries, the staircases take a 10 ps time step and the delay deck 5 ps. The trim bench now makes
161 to 171 decisions a sample with no retry (3,386 over 20 samples, against 4,175 before), at about
0.82 s of CPU each, on the whole macro extracted.

The two runs below were made one after the other on the same 8-core machine, each on a clean clone with
an empty HOME and nothing else running. R30 is commit 135f9d1 with the locked limits that are new since
then copied into its signoff folder, the same work that commit's CI did.

| run | commit | wall | CPU (user + system) | verdict |
|---|---|---|---|---|
| R29 | ca2ad16, the macro drawn whole | 23 min 1 s | 149.2 min (8,797 s + 154 s) | SIGNOFF PASS for all eight configurations |
| R30 | 135f9d1 | 34 min 2 s | 212.7 min (12,618 s + 142 s) | SIGNOFF PASS for all four configurations |

R29 took 70 % of R30's CPU time, so a 2-core machine needs at least 75 of CI's 120 minutes. Two earlier
runs of 135f9d1 on this machine, R22 and R23, took 236.5 and 219.2 CPU minutes while design runs shared
it. R33 (a clean clone of d6c65d0, 2026-12-21) took 20 min 15 s and 131.4 CPU min. R34, the run of the
commit whose benches are described here, took 17 min 14 s and 110.5 CPU min (6,501 s + 128 s) in the
same session with nothing else running; it was not run beside 135f9d1. Between R33 and R34 the macro's
configuration ran its delay row in place of a second PRBS run on the same netlist, and six decks gained
num_threads=1. The CPU of each bench in R34, from `python3 -m hopslice.runtime build/signoff
--total-cpu-s 6628.45` on its build folder:

| configuration | bench | runs | decisions | CPU min |
|---|---|---|---|---|
| hopslice | trim | 20 | 3386 | 30.9 |
| hopslice | cosim | 8 | 1584 | 22.6 |
| hopslice | prbs | 5 |  | 7.8 |
| hopslice | prbs2g | 5 |  | 6.7 |
| hopslice | overload | 5 |  | 6.3 |
| hopslice | model under the fault latch_cross_pair_quarter_model | 5 |  | 4.1 |
| hopslice | model | 5 |  | 3.5 |
| hopslice | flow | 1 |  | 3.2 |
| hopslice | range under the fault layout_route_asymmetry | 5 | 190 | 2.8 |
| hs_dac | range | 5 | 190 | 2.7 |
| hopslice | range | 5 | 190 | 2.6 |
| hopslice | power | 1 |  | 1.5 |
| hopslice_macro | delay | 5 |  | 0.9 |
| hopslice | delay | 5 |  | 0.9 |
| hs_latch | delay under the fault latch_cross_pair_quarter | 5 |  | 0.8 |
| hs_latch | delay | 5 |  | 0.8 |
| hs_srlatch | delay | 5 |  | 0.8 |
| hopslice | antenna | 1 |  | 0.7 |
| hopslice | noise | 5 |  | 0.3 |
| hopslice | loop under the fault feedback_crossed | 5 |  | 0.1 |
| hs_preamp | ac | 5 |  | 0.1 |
| hs_tgate | ac | 5 |  | 0.1 |
| hs_bias | ac | 5 |  | 0.1 |
| hopslice | loop | 5 |  | 0.1 |
| hopslice | ac | 5 |  | 0.1 |
| hopslice | logic under the fault majority_8_of_16 | 1 |  | 0.0 |
| hopslice | logic | 1 |  | 0.0 |
| hopslice | reset | 1 |  | 0.0 |
| | everything else: installs, tests, layout, extraction, DRC, LVS, fault builds, signoff | | | 9.7 |
| | total | | | 110.5 |

The pole and bias benches serve no row, so `signoff run` leaves them out.
