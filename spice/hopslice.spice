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

.ends hopslice
