.subckt hopslice VDD VSS INP INN CK IREF TRIM_EN HALF D0 D1 D2 D3 D4 D5 DOUT DOUTB

* BIAS
xbias VDD VSS IREF VBN VBP VCM VBD hs_bias

* INPUT AND TRIM GATES
xgate VDD VSS INP INN TRIM_EN VCM GP GN hs_tgate

* PREAMPLIFIER, FEEDBACK CLOSED HERE
xpre VDD VSS GP GN VBN VBP XP XN YP YN YP YN hs_preamp

* OFFSET DAC, CODE AND HALF STEP FROM THE TRIM LOGIC
xdac VDD VSS VBD XP XN D0 D1 D2 D3 D4 D5 HALF hs_dac

* DECISION
xlatch VDD VSS CK YP YN SN RN hs_latch
xsr VDD VSS SN RN DOUT DOUTB hs_srlatch

xwires VDD VSS GP GN XP XN YP YN SN RN VBN VBD hs_wires
.ends hopslice

* ESTIMATED WIRE LOADS
.subckt hs_wires VDD VSS GP GN XP XN YP YN SN RN VBN VBD
cgp GP VSS 4f
cgn GN VSS 4f
cxp XP VSS 3f
cxn XN VSS 3f
cyp YP VSS 5f
cyn YN VSS 5f
csn SN VSS 3f
crn RN VSS 3f
cvbn VBN VSS 20f
cvbd VBD VSS 20f
.ends hs_wires
