.subckt hs_srlatch VDD VSS SN RN DOUT DOUTB

* INPUT INVERTERS
* The wide PMOS puts the trip point just under the common-mode dip of SN and RN, so the set and reset paths start before the StrongARM has fully regenerated.
* The NMOS must not be made weaker. A slow fall of set or reset after the precharge couples back into SN or RN and leaves a residue that follows the last decision.
Xset_inv_n set SN VSS VSS sg13_lv_nmos w=1u l=0.13u
Xset_inv_p set SN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
Xreset_inv_n reset RN VSS VSS sg13_lv_nmos w=1u l=0.13u
Xreset_inv_p reset RN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2

* DRIVERS
* SN and RN pull q and qb up directly, and the inverted opposite input pulls them down. SN and RN each see one pull-up gate and one inverter.
Xq_up q SN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
Xq_down q reset VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
Xqb_up qb RN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
Xqb_down qb set VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

* KEEPER
* Held at minimum length so that q and qb recover quickly from the kick of the precharge edge through the pull-up gates. A weaker keeper returns that kick to SN and RN as decision memory.
Xkeep_qn q qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Xkeep_qp q qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
Xkeep_qbn qb q VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Xkeep_qbp qb q VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* OUTPUT BUFFERS
Xout_n DOUT qb VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
Xout_p DOUT qb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4 ; 20 fF load
Xoutb_n DOUTB q VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
Xoutb_p DOUTB q VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4
.ends hs_srlatch
