Clock to output delay, attempt 1
================================

StrongARM with a two-inverter clock buffer, input pair 8 um, NMOS cross pair 6 um, PMOS cross pair 4 um,
precharge 2 um (all at L = 0.13 um), then a NAND SR latch with its SN and RN devices next to VSS and
inverter buffers.

.. list-table::
   :header-rows: 1

   * - run
     - rise (ps)
     - fall (ps)
   * - whole circuit, 8 mV, tt (``delay`` bench)
     - 275
     - 239
   * - latch and SR latch alone, +/-30 mV, tt
     - 276
     - 238
   * - latch and SR latch alone, +/-30 mV, slow_cold
     - 455
     - 397

Both StrongARM outputs fall to about 0.6 V before they separate (time constant near 30 ps at tt), the
NAND inputs load SN and RN with 7 um of gate, and DOUT comes three gates after SN.
