Hopslice datasheet
==================

Hopslice is a trimmed clocked decision circuit for the receive path of an optical link, built as a hard
macro on IHP SG13G2 at 1.2 V. It samples a 1.25 Gb/s NRZ stream from the limiting stage once a bit, at
8 mV peak differential and more, and gives a CMOS decision on DOUT at every rising edge of CK. Its input
offset is trimmed once in production by an on-chip successive-approximation search, and the code is kept
in fuses.

Design
------

An inductorless Cherry-Hooper preamplifier with active feedback (hs_preamp) lifts the input above the
offset and noise of a StrongARM latch (hs_latch). An SR latch with CMOS output buffers (hs_srlatch) holds
each decision for a whole clock period. The preamplifier's bias, the DAC unit reference and the input
common mode VCM are mirrored from the 100 uA reference by cascode mirrors (hs_bias), so the macro has no
self-biased block.

The offset DAC (hs_dac) has six binary-weighted bits of NMOS unit current sources, each unit drawn as
its own device in a common-centroid array. Code c sends c units to the drain of the INP-side input device
(XP) and 63 - c units to XN, so the input-referred shift is (2c - 63) Iu/gm1, rising with c. A code moves
the input by 0.79 to 1.08 mV over the corners (0.91 mV at tt, run R29), and codes 0 and 63 reach at
least 22.6 mV (run R29). We
inject at X, the output of the preamplifier's input transconductor, and not at its output Y. At X the
shift is Iu/gm1, and Iu is mirrored from the first-stage tail, so the correction tracks gm1 over process
and temperature. At Y the shift would be Iu/(gm1 gm2 R1), which moves by about 40 % over temperature and
would break the 3.0 mV drift limit for a 10 mV correction.

In trim mode (TRIM_EN high) the series gates between the pins and the preamplifier open, so the offset of
the limiting stage is not trimmed in, and shunt gates tie the preamplifier inputs to VCM. The gates are
PMOS, because an NMOS gate is off at the input common mode of VDD - 0.3 V (0.78 V at 1.08 V). A half-step
DAC cell is on in trim mode and shifts the comparison down by half a code, so the search ends within half
a code of the offset instead of up to a whole code on one side.

The trim logic (hs_trim, synthesised from SystemVerilog) runs the search on TCLK. From the MSB down it
sets each bit, waits 4 TCLK cycles for the DAC and the two-flop synchroniser on DOUT, takes 16 samples of
DOUT and clears the bit when 9 or more are 1. Six bits take 6 x 20 cycles, and the synchronisers and the
result register 4 more. CODE is the final trial code XOR 100000, so a code blown as read restores the
trial code through the normal-mode path, where the DAC gets FUSE XOR 100000, and an unblown part
(FUSE = 000000) sits at mid-scale.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - pin
     - direction
     - function
   * - INP, INN
     - in
     - data, 8 mV peak differential and more, common mode VDD - 0.3 V, from 50 ohm
   * - CK
     - in
     - sampling clock, 1.25 GHz in operation and the TCLK rate during trim, CMOS swing, through 50 ohm
   * - IREF
     - in
     - 100 uA reference current, sunk into the macro
   * - TRIM_EN
     - in
     - trim mode: inputs isolated and tied to VCM, DAC fed by the search, half-step cell on
   * - DOUT, DOUTB
     - out
     - decision taken at the rising edge of CK, 1 when INP > INN, CMOS, 20 fF load each
   * - TCLK
     - in
     - trim logic clock, up to 250 MHz
   * - RST_N
     - in
     - asynchronous reset of the trim logic, active low; must be high in operation
   * - START
     - in
     - starts the search on its rising edge, synchronised to TCLK
   * - FUSE[5:0]
     - in
     - stored code, two's complement; 000000 is the untrimmed part
   * - CODE[5:0]
     - out
     - code found by the search, two's complement, to be blown as read
   * - DONE
     - out
     - CODE is valid
   * - VDD, VSS
     -
     - supply

Outline
-------

The macro is 231.25 um wide and 156.00 um high (0.036 mm2), drawn on Metal1 to TopMetal2. The signal runs
from left to right along the macro's horizontal axis: the series gates, the preamplifier, the StrongARM
latch and the SR latch, with the DAC under the preamplifier's X nodes and the bias beside it. VDD and VSS
are TopMetal1 straps along the top and bottom edges. Every pin sits on the boundary, and ``layout/draw.py``
writes the LEF abstract with the layout (``make layout``).

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - position (um from the lower left corner)
     - layer
   * - INP, INN
     - left
     - y = 132.88 and 92.70
     - Metal3
   * - CK
     - top
     - x = 185.62
     - Metal4
   * - DOUT, DOUTB
     - right
     - y = 128.89 and 129.69
     - Metal3
   * - TRIM_EN, IREF
     - bottom
     - x = 1.60 and 4.80
     - Metal5, Metal3
   * - HALF, D5, D4, D3, D2, D1, D0
     - bottom
     - x = 110.81, 122.57, 130.25, 136.25, 142.25, 148.25, 154.25
     - Metal5
   * - VDD, VSS
     - top and bottom straps
     - the full width
     - TopMetal1

The trim logic (TCLK, RST_N, START, FUSE, CODE, DONE) is synthesised apart and drives D0 to D5 and HALF.

The CK pin loads the clock driver with 97.9 fF for each edge at tt, the charge that a 40 ps edge through
50 ohm delivers divided by the 1.2 V swing, and with 66.2 fF small-signal at CK low and 1 GHz (``signoff sim
benches/ck.toml ck_load --corner tt`` on the extracted macro with the fingers of each device joined, as
in Results). The delay row assumes that edge: 40 ps through 50 ohm.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - supply VDD
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 105 C
   * - data rate
     - 1.25 Gb/s (2 Gb/s shown as a stretch figure)
   * - input amplitude
     - 8 to 300 mV peak differential, from 50 ohm sources with 40 ps edges
   * - input common mode
     - VDD - 0.3 V
   * - CK rising edge
     - in the middle of each bit at the pins (395 ps after the data crossing at 1.25 Gb/s)
   * - reference current
     - 100 uA
   * - DOUT and DOUTB load
     - 20 fF each
   * - TCLK
     - 250 MHz or less; the logic is timed at 4 ns with a 5 % derate

The five corners of every figure below are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss,
1.08 V, 105 C), fast_cold (ff, 1.32 V, -40 C) and fast_hot (ff, 1.32 V, 105 C), with worst-case resistors
and capacitors at the slow corners and best-case ones at the fast corners. Mismatch figures are fixed-seed
samples at tt.

The input range is 8 to 300 mV peak differential at the common mode of VDD - 0.3 V. With the CK edge in
the middle of the bit, an 8 mV bit that follows a run of 1 to 16 bits of 300 mV of the other sign is
decided right at every corner (the overload bench). With the edge earlier in the bit, such a bit is
decided wrong at the slow corners: all 14 of the overload bench at slow_cold and slow_hot with the edge
at 0.3 and at 0.4 of the bit (run R32). On large inputs the preamplifier clamps X and Y, so that the
chain recovers from a large bit by the middle of the next one. At 600 mV, with the edge in the middle of
the bit, the extracted macro decided one such small bit wrong at slow_hot.

Results
-------

Each figure names its view and its run. Every figure of the whole circuit comes from the macro drawn
whole and extracted, capacitance only. The extracted netlist has the fingers of each device joined into
one device with ng fingers (``layout/merge.py``), as the kit's models describe a multi-finger
transistor. Simulated with every finger as a device of its own, as Magic writes it, the macro has less
bandwidth, a larger CK load and longer delay, and misses the bandwidth row at slow_hot (run R31:
2.13 GHz at slow_hot, 120.8 fF for each CK edge at tt, 243 ps at slow_hot). The runs:

- R29: the CI run, ``bash .ci/run`` on a clean clone of commit ca2ad16.
- R24: ``make model-corners`` on commit 2ae9384.
- R25: ``make gain-plot`` on commit 2ae9384.
- R27: ``make model-plot`` on commit e991af9.
- R28: ``make model-record`` on commit 685bc87.
- R31: ``signoff sim`` on commit 413f55e, in a scratch copy whose ``signoff/hopslice.toml`` names
  Magic's netlist ``build/extracted/hopslice.spice`` as the extracted one: ac and delay at slow_hot,
  ck_load (``benches/ck.toml``) at tt.
- R32: ``signoff sim signoff/hopslice.toml overload --corner slow_hot,slow_cold --at
  clock_delay=220p,300p`` on commit 413f55e, the CK edge at 0.3 and 0.4 of the bit.

Transistors
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - worst corner or sample
     - run
   * - preamplifier gain
     - >= 12 dB
     - 13.35 dB
     - 12.50 dB (fast_hot)
     - R29
   * - preamplifier -3 dB bandwidth
     - >= 2.5 GHz
     - 3.10 GHz
     - 2.56 GHz (slow_hot)
     - R29
   * - phase margin of the feedback loop
     - >= 45 deg
     - 59.1 deg
     - 47.5 deg (slow_cold)
     - R29
   * - input-referred noise, an estimate from .noise
     - <= 0.6 mV rms
     - 0.29 mV
     - 0.34 mV (slow_hot)
     - R29
   * - decision errors, PRBS7 at 1.25 Gb/s and 8 mV
     - 0
     - 0 of 127
     - 0 of 127 at every corner
     - R29
   * - decision errors at 2 Gb/s (stretch)
     - printed only
     - 0 of 127
     - 0 of 127 at every corner
     - R29
   * - an 8 mV bit after 1 to 16 bits of 300 mV of the other sign
     - 0 errors
     - 0 of 14
     - 0 of 14 at every corner
     - R29
   * - clock to output delay at 8 mV
     - <= 300 ps
     - 149 ps
     - 226 ps (slow_hot)
     - R29
   * - power, DAC at full scale
     - <= 8 mW at tt
     - 3.83 mW
     - 
     - R29
   * - offset of the untrimmed part, half a step included
     - <= 0.5 mV
     - 0.21 mV
     - 0.32 mV (slow_hot)
     - R29
   * - offset before trim, 20 samples
     - <= 20 mV
     - 
     - 6.91 mV
     - R29
   * - residual offset after trim, 20 samples
     - <= 1.0 mV
     - 
     - 0.65 mV
     - R29
   * - drift of the trimmed offset to -40 and 105 C, 20 samples
     - <= 3.0 mV
     - 
     - 1.55 mV
     - R29
   * - DAC reach at codes 0 and 63
     - >= 20 mV
     - 26.4 mV
     - 22.6 mV (slow_cold)
     - R29
   * - search in the circuit, hs_trim through d_cosim: DONE
     - <= 124 TCLK cycles
     - 124
     - 124 at every corner
     - R29
   * - residual at the code that search blows
     - <= 1.0 mV
     - 0.25 mV
     - 0.25 mV (tt); 0.35 mV on three samples
     - R29

The untrimmed part sits half a DAC step off by design (0.36 to 0.52 mV over the corners), and that half
step is part of the figure. At the slow corners the residual read on the staircase at 1.25 GHz includes
the window in which the StrongARM has not resolved before the next precharge.

.. image:: gain_frequency.png
   :width: 70 %

Gain against frequency from the pins, loaded by the latch, at the five corners (R25, with the figures of
R29).

Model
~~~~~

The real-number model (``model/hs_model.sv``) is fitted at each corner from block simulations of the
extracted macro: the preamplifier's gain and bandwidth as one pole, the input offset, the DAC step and
the half step, the StrongARM's delay as t0 - tau ln tanh(abs(y)/saturation) of the sampled level y at the
latch, and the SR latch and buffer delays of each DOUT edge.

.. list-table::
   :header-rows: 1

   * - corner
     - model delay at 8 mV
     - transistors
     - difference (limit 15 %)
     - t0 / tau
     - DAC step
     - offset of the untrimmed chain
   * - tt
     - 141.6 ps
     - 149.5 ps
     - 5.3 %
     - 32.0 / 62.7 ps
     - 0.91 mV
     - -0.17 mV
   * - slow_cold
     - 212.6 ps
     - 223.1 ps
     - 4.7 %
     - 62.0 / 121.9 ps
     - 0.79 mV
     - +0.11 mV
   * - slow_hot
     - 219.4 ps
     - 226.1 ps
     - 3.0 %
     - 51.3 / 87.0 ps
     - 1.00 mV
     - -0.40 mV
   * - fast_cold
     - 98.2 ps
     - 105.3 ps
     - 6.7 %
     - 20.9 / 40.3 ps
     - 0.88 mV
     - -0.01 mV
   * - fast_hot
     - 107.6 ps
     - 114.4 ps
     - 6.0 %
     - 18.0 / 31.8 ps
     - 1.08 mV
     - -0.31 mV

The delays, their differences and the fitted parameters are from R29, and R24 fitted the parameter sets
under ``model/corners/`` on the same layout. The offset of the untrimmed chain in the last column
includes the half step.

.. image:: model_delay.png
   :width: 60 %

Delay against input amplitude at tt, transistors and model (R27).

Trim logic
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - result
     - run
   * - failed checks of the logic bench, around the model at tt with 0.36 mV rms noise
     - 0
     - 0
     - R29
   * - searches checked
     - >= 100
     - 163
     - R29
   * - output bits unknown after reset, X on every other input
     - 0 of >= 13
     - 0 of 14
     - R29
   * - routing and antenna violations, stock OpenROAD flow
     - 0
     - 0
     - R29
   * - worst slack at 4 ns, slow and fast corners, 5 % derate
     - >= 0 ns
     - 0.28 ns (slow), 0.12 ns (fast), both hold
     - R29

The record of 10,000 trims (R28) runs hs_trim around the model at tt with 0.36 mV rms of noise, the
noise row's worst figure of an earlier run, and part offsets uniform over +/-20 mV. The residual at the
blown code has a mean of 0.007 mV and a sigma of 0.29 mV, the worst is 0.87 mV, and no trim left more
than 1.0 mV.

.. image:: model_record.png
   :width: 60 %

Layout
~~~~~~

.. image:: layout_hopslice.png
   :width: 100 %

The macro as drawn by ``layout/draw.py`` (``make layout-png``): the six cells placed as instances with
straight routes, every differential route mirrored about the horizontal axis. DRC, LVS and the LEF check
are clean on the macro and DRC and LVS on each cell.

Trim procedure
--------------

The search decides once a TCLK cycle, so the tester runs CK at the TCLK rate during trim. At that rate
the kick that one decision leaves on the next has decayed, which the majority vote needs, and a search
run without CK ends at an end code. Cycles are counted in TCLK rising edges, with edge 1 the first edge
after the tester raises START. The logic counts 124 edges from the first edge that samples START high,
which is edge 1, or edge 2 when START rises within the setup time of edge 1.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - TCLK edge
     - tester action
   * - before
     - Set TRIM_EN high and run CK at the TCLK rate (250 MHz or less). Hold RST_N low for at least two TCLK
       cycles with START low, then set RST_N high.
   * - 0 to 1
     - Raise START, and hold it high until after edge 2. A START during a search restarts it.
   * - 2 to 124
     - The search runs. Keep TRIM_EN high, CK running and the pins quiet. A DONE left high by an
       earlier search falls at edge 3 or 4, so DONE is not polled before edge 5.
   * - 125 or 126
     - DONE rises.
   * - 127
     - Check that DONE is high and read CODE[5:0]. A part whose DONE is still low has failed.
   * - after
     - Blow the fuses with FUSE = CODE as read. Clear TRIM_EN, and return CK to the data rate.

CODE 011111 and 100000 are the end codes. A part that ends there has its offset at the edge of the DAC's
reach, or saw no decisions, and should be rejected. In operation TRIM_EN is low, RST_N is high and the
DAC gets FUSE XOR 100000 without a clock, so TCLK may stop. RST_N must stay high in operation: while it
is low the DAC sits at mid-scale (100000), as in an unblown part, and the half-step cell is off.
