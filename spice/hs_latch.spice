.subckt hs_latch VDD VSS CK INP INN SN RN

* TAIL
* CK drives the tail and the four precharge gates directly, about 35 fF in all. A buffer cost 40 to 45 ps
* at slow_cold, and a clean precharge needs the fast falling edge of the pin itself.
Xtail tail CK VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8

* INPUT PAIR
Xinp drain_p INP tail VSS sg13_lv_nmos w=8u l=0.13u ng=4
Xinn drain_n INN tail VSS sg13_lv_nmos w=8u l=0.13u ng=4

* CROSS-COUPLED PAIRS
* The NMOS pair is longer than minimum because its threshold falls with length. At 0.25 um it carries about three times the current of a 0.13 um device near threshold at ss and -40 C, where regeneration is slowest.
Xncross_s SN RN drain_p VSS sg13_lv_nmos w=3u l=0.25u ng=4
Xncross_r RN SN drain_n VSS sg13_lv_nmos w=3u l=0.25u ng=4
Xpcross_s SN RN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; light load on SN and RN
Xpcross_r RN SN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2

* PRECHARGE
Xpre_sn SN CK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; residue below 0.1 mV at slow_cold
Xpre_rn RN CK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
Xpre_dp drain_p CK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
Xpre_dn drain_n CK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
.ends hs_latch
