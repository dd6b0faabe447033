Preamplifier bandwidth, attempt 1
=================================

The first sizing set M1 at 60 um and 0.6 mA a side for a 1.9 mV offset sigma, M2 at 12 um and 0.15 mA,
and a 10 uA feedback pair, all at L = 0.3 um, with R1 = 529 ohm and R2 = 1717 ohm.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - bandwidth (GHz)
   * - tt
     - 15.69
     - 2.44
   * - slow_cold
     - 18.08
     - 2.05
   * - slow_hot
     - 13.80
     - 2.09
   * - fast_cold
     - 17.08
     - 2.72
   * - fast_hot
     - 12.47
     - 2.67

Each figure is from ``signoff sim signoff/hopslice.toml ac --corner CORNER`` through the whole circuit
with the first-cut latch, DAC and gates. The smallest Vds - Vdsat at slow_cold was 23 mV, in the M2 tail.

Headroom caps each stage near 3x, the closed-loop target left a loop gain of 0.13, and M1's 60 um loads
X and the input node.
