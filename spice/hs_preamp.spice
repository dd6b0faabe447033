.subckt hs_preamp VDD VSS INP INN VBN VBP XP XN OUTP OUTN FBP FBN

* INPUT PAIR
* At L = 0.2 um M1 has about 12 % more gm than at 0.3 um for the same width and current and a third
* less gate capacitance, so the input pole behind the series gates sits near 6.7 GHz at slow_hot. The
* shorter device pays in offset from the kit's length draw (2.1 mV sigma for the pair).
XM1P XP INP S1 VSS sg13_lv_nmos w=57u l=0.2u ng=20
XM1N XN INN S1 VSS sg13_lv_nmos w=57u l=0.2u ng=20
XT1 S1 VBN VSS VSS sg13_lv_nmos w=840u l=1u ng=140    ; 140 units, 1.4 mA

* X LOADS
* The bleeders carry most of the M1 current, so R1 can be large for the drop. R1 also
* carries the DAC current, about 100 uA a side at mid-scale.
XBXP XP VBP VDD VDD sg13_lv_pmos w=110u l=0.2u ng=44   ; 0.73 mA
XBXN XN VBP VDD VDD sg13_lv_pmos w=110u l=0.2u ng=44   ; 0.73 mA
XR1P VDD XP VSS rppd w=1u l=5.07u b=0                  ; X at 0.78 V at slow_cold
XR1N VDD XN VSS rppd w=1u l=5.07u b=0                  ; X at 0.78 V at slow_cold

* SECOND PAIR
XM2P OUTP XP S2 VSS sg13_lv_nmos w=27u l=0.2u ng=10
XM2N OUTN XN S2 VSS sg13_lv_nmos w=27u l=0.2u ng=10
XT2 S2 VBN VSS VSS sg13_lv_nmos w=420u l=1u ng=70      ; 70 units, 0.7 mA

* Y LOADS
* R2 is 0.5 um wide, because it carries only about 0.12 mA.
XBYP OUTP VBP VDD VDD sg13_lv_pmos w=35u l=0.2u ng=14  ; 0.23 mA
XBYN OUTN VBP VDD VDD sg13_lv_pmos w=35u l=0.2u ng=14  ; 0.23 mA
XR2P VDD OUTP VSS rppd w=0.5u l=4.03u b=0              ; Y at 0.79 V at slow_cold
XR2N VDD OUTN VSS rppd w=0.5u l=4.03u b=0              ; Y at 0.79 V at slow_cold

* OVERLOAD CLAMPS
* Each pair of nodes is joined by an NMOS with its gate at VDD. X and Y sit about 0.3 V below VDD at
* every corner, so the switch is off in normal use and conducts only when one side falls far below its
* level on a large input. Without them a 300 mV bit takes X down to 0.33 V and Y to 0.2 V at slow_hot,
* and the 8 mV bit after two such bits is decided wrong; with them neither falls below 0.38 V.
XCX XP VDD XN VSS sg13_lv_nmos w=10u l=0.13u ng=4
XCY OUTP VDD OUTN VSS sg13_lv_nmos w=10u l=0.13u ng=4

* FEEDBACK PAIR
* Crossed so that the loop is negative: OUTP pulls XN down.
XMFP XN FBP SF VSS sg13_lv_nmos w=10u l=0.2u ng=10     ; widest that keeps 12.6 dB
XMFN XP FBN SF VSS sg13_lv_nmos w=10u l=0.2u ng=10     ; widest that keeps 12.6 dB
XTF SF VBN VSS VSS sg13_lv_nmos w=144u l=1u ng=24      ; 24 units, 0.24 mA

.ends hs_preamp
