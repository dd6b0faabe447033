.subckt hs_dac VDD VSS VBN XP XN D0 D1 D2 D3 D4 D5 HALF
.param wunit=1.8u lunit=4.35u $ 3 uA a unit, retuned by wunit for the reach

* SWITCH DRIVERS
XIN0 steer_n0 D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP0 steer_n0 D0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XBN0 steer_p0 steer_n0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBP0 steer_p0 steer_n0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIN1 steer_n1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP1 steer_n1 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XBN1 steer_p1 steer_n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBP1 steer_p1 steer_n1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIN2 steer_n2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP2 steer_n2 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XBN2 steer_p2 steer_n2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBP2 steer_p2 steer_n2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIN3 steer_n3 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP3 steer_n3 D3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XBN3 steer_p3 steer_n3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBP3 steer_p3 steer_n3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIN4 steer_n4 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP4 steer_n4 D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XBN4 steer_p4 steer_n4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBP4 steer_p4 steer_n4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIN5 steer_n5 D5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP5 steer_n5 D5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XBN5 steer_p5 steer_n5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBP5 steer_p5 steer_n5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XIN_half steer_dump HALF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP_half steer_dump HALF VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XBN_half steer_half steer_dump VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XBP_half steer_half steer_dump VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* STEERING SWITCHES
* From cell 2 up the switch grows in 0.3 um fingers with the cell current, so every cell node sits at
* the same level. Cells 0 and 1 sit about 0.1 V higher and carry 1 to 3 % more through the unit Early effect.
XSP0 XP steer_p0 cell0 VSS sg13_lv_nmos l=0.13u w=0.3u
XSN0 XN steer_n0 cell0 VSS sg13_lv_nmos l=0.13u w=0.3u
XSP1 XP steer_p1 cell1 VSS sg13_lv_nmos l=0.13u w=0.3u
XSN1 XN steer_n1 cell1 VSS sg13_lv_nmos l=0.13u w=0.3u
XSP2 XP steer_p2 cell2 VSS sg13_lv_nmos l=0.13u w=0.3u
XSN2 XN steer_n2 cell2 VSS sg13_lv_nmos l=0.13u w=0.3u
XSP3 XP steer_p3 cell3 VSS sg13_lv_nmos l=0.13u w=0.6u ng=2
XSN3 XN steer_n3 cell3 VSS sg13_lv_nmos l=0.13u w=0.6u ng=2
XSP4 XP steer_p4 cell4 VSS sg13_lv_nmos l=0.13u w=1.2u ng=4
XSN4 XN steer_n4 cell4 VSS sg13_lv_nmos l=0.13u w=1.2u ng=4
XSP5 XP steer_p5 cell5 VSS sg13_lv_nmos l=0.13u w=2.4u ng=8
XSN5 XN steer_n5 cell5 VSS sg13_lv_nmos l=0.13u w=2.4u ng=8
XSH XN steer_half cell_half VSS sg13_lv_nmos w=0.3u l=0.13u
XSD VDD steer_dump cell_half VSS sg13_lv_nmos w=0.3u l=0.13u $ idle half-step current goes to VDD

* UNIT CURRENT SOURCES
* Every unit is its own instance, because copies made with m share one mismatch draw.
XU0_0 cell0 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU1_0 cell1 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU1_1 cell1 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU2_0 cell2 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU2_1 cell2 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU2_2 cell2 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU2_3 cell2 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU3_0 cell3 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU3_1 cell3 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU3_2 cell3 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU3_3 cell3 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU3_4 cell3 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU3_5 cell3 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU3_6 cell3 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU3_7 cell3 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_0 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_1 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_2 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_3 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_4 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_5 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_6 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_7 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_8 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_9 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_10 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_11 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_12 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_13 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_14 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU4_15 cell4 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_0 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_1 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_2 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_3 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_4 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_5 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_6 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_7 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_8 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_9 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_10 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_11 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_12 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_13 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_14 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_15 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_16 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_17 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_18 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_19 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_20 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_21 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_22 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_23 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_24 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_25 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_26 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_27 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_28 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_29 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_30 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU5_31 cell5 VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
XU_half cell_half VBN VSS VSS sg13_lv_nmos w={wunit} l={lunit}
.ends hs_dac
