.subckt hs_preamp VDD VSS INP INN VBN VBP XP XN OUTP OUTN FBP FBN

* INPUT PAIR
XM1P XP INP S1 VSS sg13_lv_nmos w=55u l=0.3u ng=22    ; offset 1.9 mV sigma
XM1N XN INN S1 VSS sg13_lv_nmos w=55u l=0.3u ng=22    ; offset 1.9 mV sigma
XT1 S1 VBN VSS VSS sg13_lv_nmos w=280u l=1u ng=140    ; 140 units, 1.4 mA

* X LOADS
* The bleeders carry most of the M1 current, so R1 can be large for the drop. R1 also
* carries the DAC current, 63 uA a side at mid-scale.
XBXP XP VBP VDD VDD sg13_lv_pmos w=75u l=0.2u ng=30    ; 0.5 mA at tt
XBXN XN VBP VDD VDD sg13_lv_pmos w=75u l=0.2u ng=30    ; 0.5 mA at tt
XR1P VDD XP VSS rppd w=2u l=5.5u b=0                   ; X at 0.78 V at slow_cold
XR1N VDD XN VSS rppd w=2u l=5.5u b=0                   ; X at 0.78 V at slow_cold

* SECOND PAIR
XM2P OUTP XP S2 VSS sg13_lv_nmos w=27u l=0.2u ng=10    ; A wn^2 optimum in the bounds
XM2N OUTN XN S2 VSS sg13_lv_nmos w=27u l=0.2u ng=10    ; A wn^2 optimum in the bounds
XT2 S2 VBN VSS VSS sg13_lv_nmos w=120u l=1u ng=60      ; 60 units, 0.6 mA

* Y LOADS
XBYP OUTP VBP VDD VDD sg13_lv_pmos w=30u l=0.2u ng=12  ; 0.2 mA at tt
XBYN OUTN VBP VDD VDD sg13_lv_pmos w=30u l=0.2u ng=12  ; 0.2 mA at tt
XR2P VDD OUTP VSS rppd w=2u l=21.62u b=0               ; Y at 0.79 V at slow_cold
XR2N VDD OUTN VSS rppd w=2u l=21.62u b=0               ; Y at 0.79 V at slow_cold

* FEEDBACK PAIR
* Crossed so that the loop is negative: OUTP pulls XN down.
XMFP XN FBP SF VSS sg13_lv_nmos w=13u l=0.2u ng=10     ; widest that keeps 12.3 dB
XMFN XP FBN SF VSS sg13_lv_nmos w=13u l=0.2u ng=10     ; widest that keeps 12.3 dB
XTF SF VBN VSS VSS sg13_lv_nmos w=32u l=1u ng=16       ; 16 units, 0.16 mA

.ends hs_preamp
