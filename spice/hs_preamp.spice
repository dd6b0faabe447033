.subckt hs_preamp VDD VSS INP INN VBN XP XN OUTP OUTN FBP FBN

* INPUT PAIR
XM1P XP INP S1 VSS sg13_lv_nmos w=60u l=0.3u ng=24    ; offset 1.9 mV sigma
XM1N XN INN S1 VSS sg13_lv_nmos w=60u l=0.3u ng=24    ; offset 1.9 mV sigma
XT1 S1 VBN VSS VSS sg13_lv_nmos w=240u l=1u ng=120    ; 120 units, 1.2 mA

* X LOADS
XR1P VDD XP VSS rppd w=2u l=3.81u b=0                  ; X at 0.73 V at slow_cold
XR1N VDD XN VSS rppd w=2u l=3.81u b=0                  ; X at 0.73 V at slow_cold

* SECOND PAIR
XM2P OUTP XP S2 VSS sg13_lv_nmos w=12u l=0.3u ng=6     ; A wn^2 optimum in the bounds
XM2N OUTN XN S2 VSS sg13_lv_nmos w=12u l=0.3u ng=6     ; A wn^2 optimum in the bounds
XT2 S2 VBN VSS VSS sg13_lv_nmos w=60u l=1u ng=30       ; 30 units, 0.3 mA

* Y LOADS
XR2P VDD OUTP VSS rppd w=2u l=12.98u b=0               ; Y at 0.80 V at slow_cold
XR2N VDD OUTN VSS rppd w=2u l=12.98u b=0               ; Y at 0.80 V at slow_cold

* FEEDBACK PAIR
* Crossed so that the loop is negative: OUTP pulls XN down.
XMFP XN FBP SF VSS sg13_lv_nmos w=1.5u l=0.3u ng=2    ; gmf for 16 dB at tt
XMFN XP FBN SF VSS sg13_lv_nmos w=1.5u l=0.3u ng=2    ; gmf for 16 dB at tt
XTF SF VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=2         ; 2 units, 20 uA

.ends hs_preamp
