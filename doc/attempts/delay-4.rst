Clock to output delay, attempt 4
================================

The clock buffer was removed, so the CK pin drives the tail and the four precharge gates directly
(about 35 fF at the pin, measured by an ac run of hs_latch with hs_srlatch). This saves the buffer's 40
to 45 ps.

.. list-table::
   :header-rows: 1

   * - corner (whole circuit, 8 mV, ``delay`` bench)
     - rise (ps)
     - fall (ps)
   * - tt
     - 182.2
     - 187.1
   * - slow_cold
     - 287.3
     - 286.7
   * - slow_hot
     - 297.4
     - 305.5
   * - fast_cold
     - 119.0
     - 122.0
   * - fast_hot
     - 138.1
     - 142.2

A wider input pair (12 um) and tail (24 um) took slow_hot to 290 ps, and 16 um and 32 um to 282 ps,
at about 0.1 GHz of preamplifier bandwidth at slow_hot.

Not kept: with the input held near the trip point the decisions alternate, and in the trim bench the
ramps at 27 C and 105 C found no bracketed crossing over +/-0.5 mV (2 samples at tt). The same held
with the kickback neutralization of attempt 5 added (304 and 306 ps at slow_cold and slow_hot, and again
no bracketed crossing). The precharge and the tail share the pin's edge, so the precharge is released
while the tail turns on.
