Clock to output delay, attempt 6
================================

A change of design rather than a sixth tweak. The StrongARM's tail and the precharge gates are driven
from the CK pin through its 50 ohm, with no buffer, and the kickback neutralization pair is gone. The
SR latch reaches DOUT in two gates on both edges: skewed input inverters give set and reset, a second
pair of inverters gives setb and resetb, DOUT is pulled up by a PMOS on setb and down by an NMOS on
reset, and a minimum keeper only holds DOUT while SN and RN precharge. The sizes came from a coordinate
search over the latch and SR latch widths on the delay at slow_cold, slow_hot and fast_hot. The input
pair then took 16 fingers (27.2 um) so that its ABBA quarters in the layout are whole.

.. list-table::
   :header-rows: 1

   * - corner (whole circuit, 8 mV, ``delay`` bench)
     - schematic (ps)
     - hs_latch extracted alone (ps)
     - all three cells extracted (ps)
   * - slow_cold
     -
     -
     - 229.0
   * - slow_hot
     - 215.9
     - 224.5
     - 235.1

The schematic figure at slow_hot is from ``signoff sim`` on the design before its input pair went to
16 fingers. Over the five corners with all three cells extracted the delay lies between 110 and 235 ps
(run R5). The mixed width of the slow staircase is 0 mV on all 20 samples (run R5), so the decision
memory that held back attempt 4 is gone with the new SR latch. This is the design that is kept.
