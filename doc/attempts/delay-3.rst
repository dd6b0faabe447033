Clock to output delay, attempt 3
================================

The tail and the precharge gates got separate second-stage drivers, so precharge starts about one gate
delay after CK falls and is released before the tail turns on. The precharge devices went to 3 um, the
PMOS cross pair to 2 um, and the SR latch's input inverters and keeper were made stronger so that a slow
fall of set or reset no longer couples back into SN and RN.

.. list-table::
   :header-rows: 1

   * - corner (whole circuit, 8 mV, ``delay`` bench)
     - rise (ps)
     - fall (ps)
   * - tt
     - 208.0
     - 209.5
   * - slow_cold
     - 308.8
     - 301.5
   * - fast_hot
     - 163.4
     - 166.6

The residue 20 ps before each CK edge fell from 1.1 mV to 0.010 mV at tt, and from 32.7 mV to 0.064 mV
at slow_cold (SN - RN, latch and SR latch alone, input flipped from +8 to -8 mV).

Tried and dropped on the latch-alone bench at slow_cold (+/-48 mV, which reads about 30 ps slower than
the whole circuit; attempt 2 gave 339/328 ps there): an equalizer between SN and RN and between the
drains (no change in residue, 8 ps slower), a shared 16 um second stage (350/344 ps), a 2 um NMOS cross
pair (363/355 ps), lighter SR latch inputs (352/349 ps at DOUT), larger pull-downs and output inverters
(335/335 ps, residue 0.11 mV), and a stacked keeper (residue 0.42 mV).

No sizing moved the StrongARM's part of the delay by more than 13 ps. At 1.08 V and -40 C both cross
pairs regenerate from near their threshold.
