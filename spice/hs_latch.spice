.subckt hs_latch VDD VSS CK INP INN SN RN

* CLOCK BUFFER
Xbuf1n ckb CK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
Xbuf1p ckb CK VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 ; CK comes from 50 ohm, so a wide first stage costs little
Xbuf2n ck_tail ckb VSS VSS sg13_lv_nmos w=10u l=0.13u ng=8
Xbuf2p ck_tail ckb VDD VDD sg13_lv_pmos w=20u l=0.13u ng=16 ; tail and four precharge gates

* TAIL
Xtail tail ck_tail VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8

* INPUT PAIR
Xinp drain_p INP tail VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; 3.5 to 5.1 fF in evaluation
Xinn drain_n INN tail VSS sg13_lv_nmos w=8u l=0.13u ng=4

* CROSS-COUPLED PAIRS
Xncross_s SN RN drain_p VSS sg13_lv_nmos w=6u l=0.13u ng=4
Xncross_r RN SN drain_n VSS sg13_lv_nmos w=6u l=0.13u ng=4
Xpcross_s SN RN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
Xpcross_r RN SN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* PRECHARGE
* Narrower precharge devices leave SN and RN short of VDD after a decision, which shows up as memory.
Xpre_sn SN ck_tail VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
Xpre_rn RN ck_tail VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
Xpre_dp drain_p ck_tail VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
Xpre_dn drain_n ck_tail VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
.ends hs_latch
