.subckt hs_srlatch VDD VSS SN RN DOUT DOUTB

* INPUT INVERTERS
* Skewed for the falling SN or RN of a decision: set rises through a wide PMOS.
Xset_n set SN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
Xset_p set SN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
Xreset_n reset RN VSS VSS sg13_lv_nmos w=1.5u l=0.13u
Xreset_p reset RN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* SECOND INVERTERS
Xsetb_n setb set VSS VSS sg13_lv_nmos w=5.4u l=0.13u ng=3
Xsetb_p setb set VDD VDD sg13_lv_pmos w=0.7u l=0.13u
Xresetb_n resetb reset VSS VSS sg13_lv_nmos w=5.4u l=0.13u ng=3
Xresetb_p resetb reset VDD VDD sg13_lv_pmos w=0.7u l=0.13u

* OUTPUT DRIVERS
* DOUT rises two gates after SN falls and falls one gate after RN falls.
Xdout_up DOUT setb VDD VDD sg13_lv_pmos w=10u l=0.13u ng=5 ; 20 fF load
Xdout_dn DOUT reset VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2
Xdoutb_up DOUTB resetb VDD VDD sg13_lv_pmos w=10u l=0.13u ng=5
Xdoutb_dn DOUTB set VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2

* KEEPER
* Minimum size, so the drivers overcome it at once and it only holds DOUT while SN and RN precharge.
Xkeep_n DOUT DOUTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xkeep_p DOUT DOUTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Xkeepb_n DOUTB DOUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Xkeepb_p DOUTB DOUT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends hs_srlatch
