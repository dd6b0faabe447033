.subckt hs_preamp VDD VSS INP INN VBN XP XN OUTP OUTN FBP FBN

* INPUT PAIR
XM1P XP INP S1 VSS sg13_lv_nmos w=55u l=0.3u ng=22    ; offset 1.9 mV sigma
XM1N XN INN S1 VSS sg13_lv_nmos w=55u l=0.3u ng=22    ; offset 1.9 mV sigma
XT1 S1 VBN VSS VSS sg13_lv_nmos w=320u l=1u ng=160    ; 160 units, 1.6 mA

* X LOADS
* R1 also carries the DAC current, 63 uA a side at mid-scale.
XR1P VDD XP VSS rppd w=2u l=2.62u b=0                  ; X at 0.76 V at slow_cold
XR1N VDD XN VSS rppd w=2u l=2.62u b=0                  ; X at 0.76 V at slow_cold

* SECOND PAIR
* L is 0.2 um to keep the M2 gates off X. X sits at 0.76 V so that the M2 source stays
* 0.20 V above VSS at slow_cold, which is the tail Vdsat plus 50 mV.
XM2P OUTP XP S2 VSS sg13_lv_nmos w=21u l=0.2u ng=10    ; A wn^2 optimum in the bounds
XM2N OUTN XN S2 VSS sg13_lv_nmos w=21u l=0.2u ng=10    ; A wn^2 optimum in the bounds
XT2 S2 VBN VSS VSS sg13_lv_nmos w=60u l=1u ng=30       ; 30 units, 0.3 mA

* Y LOADS
XR2P VDD OUTP VSS rppd w=2u l=14.79u b=0               ; Y at 0.80 V at slow_cold
XR2N VDD OUTN VSS rppd w=2u l=14.79u b=0               ; Y at 0.80 V at slow_cold

* FEEDBACK PAIR
* Crossed so that the loop is negative: OUTP pulls XN down. L is 0.2 um to keep the
* Mf gates off Y.
XMFP XN FBP SF VSS sg13_lv_nmos w=3.5u l=0.2u ng=2    ; source clears its tail at slow_cold
XMFN XP FBN SF VSS sg13_lv_nmos w=3.5u l=0.2u ng=2    ; source clears its tail at slow_cold
XTF SF VBN VSS VSS sg13_lv_nmos w=12u l=1u ng=6        ; 6 units, 60 uA

.ends hs_preamp
