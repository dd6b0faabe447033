.subckt hs_latch VDD VSS CK INP INN SN RN

* TAIL
* Driven from the CK pin with no buffer, so evaluation starts one gate earlier.
Xtail tail CK VSS VSS sg13_lv_nmos w=44u l=0.13u ng=22

* INPUT PAIR
* Sixteen fingers so that the ABBA quarters of the layout are whole.
Xinp drain_p INP tail VSS sg13_lv_nmos w=27.2u l=0.13u ng=16
Xinn drain_n INN tail VSS sg13_lv_nmos w=27.2u l=0.13u ng=16

* CROSS-COUPLED PAIRS
Xncross_s SN RN drain_p VSS sg13_lv_nmos w=3u l=0.13u ng=2
Xncross_r RN SN drain_n VSS sg13_lv_nmos w=3u l=0.13u ng=2
Xpcross_s SN RN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; light load on SN and RN
Xpcross_r RN SN VDD VDD sg13_lv_pmos w=0.8u l=0.13u

* PRECHARGE
Xpre_sn SN CK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
Xpre_rn RN CK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
Xpre_dp drain_p CK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
Xpre_dn drain_n CK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
.ends hs_latch
