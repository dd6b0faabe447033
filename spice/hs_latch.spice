.subckt hs_latch VDD VSS CK INP INN SN RN

* CLOCK BUFFER
* The tail and the precharge gates have their own second-stage drivers. Precharge then starts about one gate delay after CK falls and is released before the tail turns on.
Xbuf1n ckb CK VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
Xbuf1p ckb CK VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12
Xtail_drv_n ck_tail ckb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
Xtail_drv_p ck_tail ckb VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12 ; fast tail turn-on
Xpre_drv_n ck_pre ckb VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ; early precharge
Xpre_drv_p ck_pre ckb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* TAIL
Xtail tail ck_tail VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8

* INPUT PAIR
Xinp drain_p INP tail VSS sg13_lv_nmos w=8u l=0.13u ng=4
Xinn drain_n INN tail VSS sg13_lv_nmos w=8u l=0.13u ng=4

* KICKBACK NEUTRALIZATION
* Each drain also couples into the opposite input through a half-size device with source and drain tied,
* so the drains' return to VDD at reset kicks INP and INN alike. Without it the preamplifier was still
* settling that kick at the next edge and the decisions alternated near the trip point.
Xneut_p drain_p INN drain_p VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xneut_n drain_n INP drain_n VSS sg13_lv_nmos w=4u l=0.13u ng=2

* CROSS-COUPLED PAIRS
* The NMOS pair is longer than minimum because its threshold falls with length. At 0.25 um it carries about three times the current of a 0.13 um device near threshold at ss and -40 C, where regeneration is slowest.
Xncross_s SN RN drain_p VSS sg13_lv_nmos w=3u l=0.25u ng=4
Xncross_r RN SN drain_n VSS sg13_lv_nmos w=3u l=0.25u ng=4
Xpcross_s SN RN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 ; light load on SN and RN
Xpcross_r RN SN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2

* PRECHARGE
Xpre_sn SN ck_pre VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 ; residue below 0.1 mV at slow_cold
Xpre_rn RN ck_pre VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
Xpre_dp drain_p ck_pre VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
Xpre_dn drain_n ck_pre VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
.ends hs_latch
