.subckt hs_dac VDD VSS VBN XP XN D0 D1 D2 D3 D4 D5 HALF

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
* A unit is w=1.8u l=4.35u (3 uA). Each bit is written as one device of 2^k units' width and 2^k fingers,
* the form in which the drawn units come back from extraction once their fingers are merged. Its
* threshold and mobility draws have the spread of 2^k separate units. Copies made with m would share one
* absolute width draw (4 nm of 1.8 um), which for bit 5 is 1.5 times the spread of its separate units.
XU0 cell0 VBN VSS VSS sg13_lv_nmos w=1.8u l=4.35u
XU1 cell1 VBN VSS VSS sg13_lv_nmos w=3.6u l=4.35u ng=2
XU2 cell2 VBN VSS VSS sg13_lv_nmos w=7.2u l=4.35u ng=4
XU3 cell3 VBN VSS VSS sg13_lv_nmos w=14.4u l=4.35u ng=8
XU4 cell4 VBN VSS VSS sg13_lv_nmos w=28.8u l=4.35u ng=16
XU5 cell5 VBN VSS VSS sg13_lv_nmos w=57.6u l=4.35u ng=32
XU_half cell_half VBN VSS VSS sg13_lv_nmos w=1.8u l=4.35u
.ends hs_dac
