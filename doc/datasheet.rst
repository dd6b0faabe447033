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

The offset DAC (hs_dac) has six binary-weighted bits of NMOS unit current sources, each unit its own
device. Code c sends c units to the drain of the INP-side input device (XP) and 63 - c units to XN, so the
input-referred shift is (2c - 63) Iu/gm1, rising with c, about 0.68 mV a code and at least +/-20 mV over
the codes. We inject at X, the output of the preamplifier's input transconductor, and not at its output
Y. At X the shift is Iu/gm1, and Iu is mirrored from the first-stage tail, so the correction tracks gm1
over process and temperature. At Y the shift would be Iu/(gm1 gm2 R1), which moves by about 40 % over
temperature and would break the 3.0 mV drift limit for a 10 mV correction.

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

.. image:: gain_frequency.png
   :width: 70 %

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
     - 8 mV peak differential or more, from 50 ohm sources with 40 ps edges
   * - input common mode
     - VDD - 0.3 V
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
