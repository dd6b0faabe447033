Clock to output delay, attempt 2
================================

The clock buffer was skewed toward a fast rising ck_tail (second stage 4 um NMOS, 32 um PMOS). The NMOS
cross pair went to 3 um at L = 0.25 um, where its threshold at ss and -40 C is 0.44 V against 0.53 V at
0.13 um. The SR latch became a set of pull-ups driven by SN and RN, pull-downs driven by skewed input
inverters, a weak keeper and inverter buffers.

.. list-table::
   :header-rows: 1

   * - corner (whole circuit, 8 mV, ``delay`` bench)
     - rise (ps)
     - fall (ps)
   * - tt
     - 200
     - 200
   * - slow_cold
     - 309
     - 300
   * - fast_hot
     - 150
     - 169

At slow_cold the split was about 45 ps clock buffer, 185 ps StrongARM until SN and RN are half a supply
apart, and 90 ps SR latch and buffers. Tried and dropped on the latch-alone bench at slow_cold: a longer
or wider NMOS cross pair, a wider PMOS cross pair, a shorter input pair, a wider tail, 1 um precharge
devices (530 ps, precharge incomplete) and symmetric SR input inverters.

The slow falling edge of ck_tail also left SN and RN up to 1 mV apart just before the next edge, which
gives the decisions a memory (see the design notes).
