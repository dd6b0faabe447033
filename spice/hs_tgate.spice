.subckt hs_tgate VDD VSS INP INN TRIM_EN VCM OUTP OUTN

* MODE DRIVERS
XMIN trim_bar TRIM_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMIP trim_bar TRIM_EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMBN series_gate trim_bar VSS VSS sg13_lv_nmos w=4u l=0.13u $ holds the series gates low against coupling
XMBP series_gate trim_bar VDD VDD sg13_lv_pmos w=8u l=0.13u

* SERIES GATES
* PMOS only, because the NMOS is off at the 0.78 V input common mode of slow_cold.
XSP INP series_gate OUTP VDD sg13_lv_pmos w=72u l=0.13u ng=24 $ about 100 ohm at slow_cold
XSN INN series_gate OUTN VDD sg13_lv_pmos w=72u l=0.13u ng=24

* SHUNT GATES TO VCM
XHP OUTP trim_bar VCM VDD sg13_lv_pmos w=2u l=0.13u
XHN OUTN trim_bar VCM VDD sg13_lv_pmos w=2u l=0.13u
.ends hs_tgate
