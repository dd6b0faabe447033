.subckt hopslice VDD VSS INP INN CK IREF TRIM_EN D0 D1 D2 D3 D4 D5 DOUT DOUTB

* BIAS
xbias VDD VSS IREF VBN VCM hs_bias

* INPUT AND TRIM GATES
xgate VDD VSS INP INN TRIM_EN VCM GP GN hs_tgate

* PREAMPLIFIER, FEEDBACK CLOSED HERE
xpre VDD VSS GP GN VBN XP XN YP YN YP YN hs_preamp

* OFFSET DAC, HALF STEP IN TRIM MODE
xdac VDD VSS VBN XP XN D0 D1 D2 D3 D4 D5 TRIM_EN hs_dac

* DECISION
xlatch VDD VSS CK YP YN SN RN hs_latch
xsr VDD VSS SN RN DOUT DOUTB hs_srlatch

* ESTIMATED WIRE LOADS
cwire_gp GP VSS 4f
cwire_gn GN VSS 4f
cwire_xp XP VSS 3f
cwire_xn XN VSS 3f
cwire_yp YP VSS 5f
cwire_yn YN VSS 5f
cwire_sn SN VSS 3f
cwire_rn RN VSS 3f
cwire_vbn VBN VSS 20f
.ends hopslice
