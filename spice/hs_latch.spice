.subckt hs_latch VDD VSS CK INP INN SN RN

* CLOCK BUFFER
* Both stages are skewed toward the rising edge of ck_tail, which starts evaluation. The falling edge only has to finish within the half period.
Xbuf1n ckb CK VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 ; low trip point
Xbuf1p ckb CK VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4
Xbuf2n ck_tail ckb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xbuf2p ck_tail ckb VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16 ; tail and four precharge gates

* TAIL
Xtail tail ck_tail VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8

* INPUT PAIR
Xinp drain_p INP tail VSS sg13_lv_nmos w=8u l=0.13u ng=4
Xinn drain_n INN tail VSS sg13_lv_nmos w=8u l=0.13u ng=4

* CROSS-COUPLED PAIRS
* The NMOS pair is longer than minimum because its threshold falls with length. At 0.25 um it carries about three times the current of a 0.13 um device near threshold at ss and -40 C, where regeneration is slowest.
Xncross_s SN RN drain_p VSS sg13_lv_nmos w=3u l=0.25u ng=4
Xncross_r RN SN drain_n VSS sg13_lv_nmos w=3u l=0.25u ng=4
Xpcross_s SN RN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
Xpcross_r RN SN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2

* PRECHARGE
* Narrower precharge devices leave the inner nodes short of VDD after a decision, which shows up as memory and a slower next decision.
Xpre_sn SN ck_tail VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
Xpre_rn RN ck_tail VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
Xpre_dp drain_p ck_tail VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
Xpre_dn drain_n ck_tail VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
.ends hs_latch
