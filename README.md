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

The preamplifier is sized by the gain-bandwidth method of H. Wang's thesis ("Precision Frequency and
Phase Synthesis Techniques in Integrated Circuits for Biosensing, Communication and Radar", California
Institute of Technology, 2009, chapter 7): A*wn^2 contours over the two forward devices under noise and
offset bounds and a bound on the input pole. PMOS bleeders carry most of the pair current past R1 and
R2, so the X and Y levels fix the resistors, and the feedback pair is the widest that keeps the gain at
every corner. The damping of the common-source feedback topology comes from our own node equations. The sizing is in
`sizing/`, and `python3 -m sizing` prints the sizes that `spice/hs_preamp.spice` carries and its gain and
bandwidth at the five corners.

![Gain-bandwidth contours](doc/gain_bandwidth_contours.png)

## Results

RESULTS_TABLE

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

## Use

On a fresh machine with ngspice, the IHP SG13G2 PDK under `$PDK_ROOT` and `signoff`:

```
make setup slice     # PRBS7 slice at tt: prints the errors and the clock to output delay
make setup check     # unit tests, then signoff run on the whole configuration
```

`bash .ci/run` is what CI runs: it installs the system and Python packages and then runs `make check`.

CI_TIMING
