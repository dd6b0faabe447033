# Hopslice

Hopslice is a trimmed clocked decision circuit for the receive path of an optical link. It samples a
1.25 Gb/s NRZ stream from the limiting stage once a bit, at 8 mV peak differential, and gives a CMOS
decision. An inductorless Cherry-Hooper preamplifier with active feedback lifts the input above the
offset and noise of a StrongARM latch, an SR latch holds the decision, and a 6-bit current DAC at the
preamplifier's X nodes cancels the input offset. The macro is built on IHP SG13G2 at 1.2 V with sg13_lv
MOS devices, rppd resistors and cap_cmim capacitors.

```
                TRIM_EN                                     CK
                   |                                         |
INP/INN --> hs_tgate (series gates open, --> hs_preamp ==Y==> hs_latch (clock buffer, StrongARM) --> hs_srlatch --> DOUT/DOUTB
            preamp side shorted to VCM)      X ^
                                               | current injection
                                            hs_dac <-- D5..D0, TRIM_EN (half step)
IREF --> hs_bias (mirrors: preamp tails and bleeders, DAC unit, VCM)
```

## Results

All figures are from the schematic with estimated wire loads (kind "models" in sign-off terms): no block
is drawn yet, so none comes from an extracted layout or from the model. They were made by
`signoff run signoff/hopslice.toml` on 2026-12-19 on the circuits and benches of commit 5a9aa4e (run R1),
and CI on commit 29ace6f (run R2) gave the same figures.
Mismatch rows are 20 fixed-seed samples at tt; "worst" is the worst corner or sample.

| row | limit | tt | worst | met | run |
|---|---|---|---|---|---|
| gain | >= 12 dB | 13.49 dB | 12.16 dB (fast_hot) | yes | R1, ac |
| bandwidth | >= 2.5 GHz | 3.86 GHz | 3.14 GHz (slow_hot) | yes, on the schematic | R1, ac |
| bandwidth_stretch | >= 3.5 GHz (printed only) | 3.86 GHz | 3.14 GHz (slow_hot) | no | R1, ac |
| stability | >= 45 deg | 76.0 deg | 65.0 deg (slow_cold) | yes | R1, loop |
| noise | <= 0.6 mV rms | 0.335 mV | 0.404 mV (fast_hot) | yes, an estimate from .noise | R1, noise |
| function_typical | 0 errors | 0 | | yes | R1, prbs |
| errors | 0 errors | 0 | 0 | yes | R1, prbs |
| bits | >= 100 | 127 | 127 | yes | R1, prbs |
| errors_2g_stretch | 0 (printed only) | 0 | 0 | yes | R1, prbs2g |
| bits_2g_stretch | >= 100 (printed only) | 127 | 127 | yes | R1, prbs2g |
| delay | <= 300 ps | 211 ps | 345 ps (slow_hot), 342 ps (slow_cold) | no, pending | R1, delay |
| power | <= 8 mW at tt | 3.55 mW | | yes | R1, power |
| offset_before | <= 20 mV | | 7.64 mV (sample 14) | yes | R1, trim |
| residual | <= 1.0 mV | | 0.43 mV (sample 7) | yes | R1, trim |
| drift | <= 3.0 mV | | 1.28 mV over 19 samples, sample 3 gave no figure | no, pending | R1, trim |
| model_delay | <= 15 % | | | not built, pending | |
| logic_failures, logic_cases | 0, >= 100 | | | not built, pending | |
| reset_unknown, reset_outputs | 0, >= 13 | | | not built, pending | |
| flow_violations, flow_slack_slow, flow_slack_fast, flow_derate | 0, >= 0 ns, >= 0 ns, >= 5 % | | | not built, pending | |
| trim_range (own) | >= 20 mV | 26.8 mV | 23.7 mV (fast_cold) | yes | R1, range |
| trim_isolation (own) | 0 LSB | | 0 LSB | yes | R1, trim |

The delay row misses at the slow corners after five recorded attempts (`doc/attempts/`). The drift row
lost one sample to the decision memory that is still left near the trip point at 105 C, which the slow
ramp shows as a mixed region of 0.5 to 0.7 mV (`trim.mixed_mv`). Both stand in `signoff/pending` with
the parts that are not built yet: the real-number model, the trim logic hs_trim with its bench, reset
test and flow, the layout of hs_preamp, hs_latch and hs_srlatch with their extracted netlists in every
bench, the datasheet and the planted faults. Until the layout exists, every binding row is held on the
schematic only, while the specification binds it on extracted transistors.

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
| TRIM_EN | in | trim mode: inputs isolated and shorted to VCM, half-step DAC cell on |
| D5..D0 | in | DAC code, offset binary (100000 is mid-scale); driven by CMOS levels until the trim logic is built |
| DOUT, DOUTB | out | decision, 1 when INP > INN, CMOS, 20 fF load each |
| VDD, VSS | | 1.08 to 1.32 V, -40 to 105 C |

## Blocks

| cell | file | function |
|---|---|---|
| hs_bias | `spice/hs_bias.spice` | VBN for the preamplifier tails and the DAC units from IREF, VBP for the preamplifier's bleeders, VCM = VDD - 0.3 V |
| hs_tgate | `spice/hs_tgate.spice` | PMOS series gates from the pins, open in trim mode, and shunt gates to VCM |
| hs_preamp | `spice/hs_preamp.spice` | Cherry-Hooper amplifier, common-source active feedback, PMOS bleeders at X and Y; FBP and FBN are the feedback gates, tied to the outputs at the top level |
| hs_dac | `spice/hs_dac.spice` | 63 binary-weighted unit cells steered to XP or XN, half-step cell for trim mode |
| hs_latch | `spice/hs_latch.spice` | clock buffer and StrongARM latch |
| hs_srlatch | `spice/hs_srlatch.spice` | SR latch and CMOS output buffers |
| hopslice | `spice/hopslice.spice` | top level and estimated wire loads |

## Verification

The benches are plain ngspice decks in `benches/`, and the trim and range benches are command benches
in `hopslice/trim.py`. Every row of the specification, and two rows of our own, is held by `signoff`, the
project's sign-off command, in `signoff/hopslice.toml`, which includes the locked limits
`signoff/hopslice.limits.toml`. `signoff` is a tool this project needs on the machine (it is not in the
repository). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`, with its reason.

| bench | rows | what it does |
|---|---|---|
| ac | gain, bandwidth | from the pins through the series gates, latch in reset as load; prints the smallest Vds - Vdsat in the preamplifier |
| loop | stability | both feedback gate wires broken, balanced double injection, sign of T(0) first |
| noise | noise | preamplifier output noise to 20 GHz over the DC gain, plus the latch pair's noise at its evaluation bias over the preamplifier gain; an estimate, because ngspice devices are silent in transient |
| prbs, prbs2g | function_typical, errors, bits and the 2 Gb/s stretch rows | whole circuit, 10-bit lead-in and 127 bits of PRBS7 at 8 mV, compared bit by bit |
| delay | delay | CK to DOUT with 8 mV held and flipped every bit, the worse edge |
| power | power | PRBS7 at tt, DAC at full scale |
| trim | offset_before, residual, drift, trim_isolation | one mismatch sample a run: offset by bisection, the SAR search in trim mode (one decision a bit, and again with 5 mV held by the driver), then the residual on a slow ramp in normal mode at 27, -40 and 105 C |
| range | trim_range | trip points at DAC codes 0 and 63 at every corner |

Every bias is mirrored from IREF, so there is no self-biased block and no start-up row. The preamplifier's
feedback loop is the only feedback amplifier, and the loop bench shows its margin at every corner.

## Use

On a fresh machine with ngspice, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`:

```
make setup slice     # PRBS7 slice at tt: prints the errors and the clock to output delay
make setup check     # unit tests, then signoff run on the whole configuration
```

`bash .ci/run` is what CI runs: it installs the system and Python packages and then runs `make check`.

## Run time

One decision of the whole circuit (a clock cycle of every block as transistors) costs about 1.1 s of CPU
time: the prbs deck at tt, 141 clock cycles, took 160.6 s in one ngspice thread on this machine. The
trim bench spends about 117 decisions a sample (bisections, two searches and three 21-point ramps). Run
R1 took 16 min 7 s of wall time and 121 min of CPU time on 8 cores, most of it in the 20 trim samples.
`bash .ci/run` on a clean clone with an empty HOME (commit 29ace6f, run R2) took 17 min 21 s of wall
time and 127 min of CPU time, ended with SIGNOFF OPEN, and gave every figure of R1 again. The same on
commit cab84c5 (run R3) took 17 min 15 s and 126 min of CPU time, and on commit ab345f2 (run R4) 18 min
10 s and 129 min, each with the same verdict and figures.
