.subckt hs_srlatch VDD VSS SN RN DOUT DOUTB

* SET NAND
* The SN and RN transistors sit next to VSS so that their gate load does not depend on the held state. With the order swapped the latch showed more than 15 mV of hysteresis.
Xset_p1 q SN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
Xset_p2 q qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; keeper
Xset_n1 set_mid SN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xset_n2 q qb set_mid VSS sg13_lv_nmos w=4u l=0.13u ng=2

* RESET NAND
Xreset_p1 qb RN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
Xreset_p2 qb q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; keeper
Xreset_n1 reset_mid RN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xreset_n2 qb q reset_mid VSS sg13_lv_nmos w=4u l=0.13u ng=2

* OUTPUT BUFFERS
Xout_n DOUT qb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
Xout_p DOUT qb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 ; 20 fF load
Xoutb_n DOUTB q VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
Xoutb_p DOUTB q VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4
.ends hs_srlatch
