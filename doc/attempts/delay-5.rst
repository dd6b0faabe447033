Clock to output delay, attempt 5
================================

Attempt 3's latch (separate tail and precharge drivers) with a kickback neutralization pair: each drain
of the input pair also couples into the opposite input through a half-size device with source and drain
tied. With the attempt-3 preamplifier, whose gain at the slow corners is lower, the delay had risen from
309 ps to 327 ps at slow_cold and 345 ps at slow_hot before the neutralization.

.. list-table::
   :header-rows: 1

   * - corner (whole circuit, 8 mV, ``delay`` bench)
     - rise (ps)
     - fall (ps)
   * - tt
     - 210.0
     - 211.4
   * - slow_cold
     - 341.7
     - 338.0
   * - slow_hot
     - 342.2
     - 345.4

This is the design that is kept. It removes the decision memory that the slow ramp of the trim bench
reads (mixed region 0.60 to 0.65 mV against 0.8 to 0.95 mV without it, 2 samples at tt, every ramp
bracketed), and it costs 15 ps at slow_cold. The delay row stays unmet at the slow corners. The best
figure on the schematic, 287 ps at slow_cold and 306 ps at slow_hot, came from attempt 4, which was not
kept because of its decision memory.
