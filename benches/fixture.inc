* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
iref vdd iref 100u

* CLOCK THROUGH 50 OHM
vck ck_open 0 PULSE(0 {vdd} {clock_delay} {edge} {edge} {0.5/rate-edge} {1/rate})
rck ck_open ck 50

* DATA THROUGH 50 OHM
rdatap datap_open inp 50 noisy=0
rdatan datan_open inn 50 noisy=0

* TRIM PINS
vtrim trim_en 0 {trim*vdd}
vcode0 d0 0 {code0*vdd}
vcode1 d1 0 {code1*vdd}
vcode2 d2 0 {code2*vdd}
vcode3 d3 0 {code3*vdd}
vcode4 d4 0 {code4*vdd}
vcode5 d5 0 {code5*vdd}

* HALF STEP AS THE TRIM LOGIC DRIVES IT, ON IN TRIM MODE
vhalf half trim_en 0

* MACRO AND OUTPUT LOADS
xdut vdd 0 inp inn ck iref trim_en half d0 d1 d2 d3 d4 d5 dout doutb hopslice
cdout dout 0 20f
cdoutb doutb 0 20f
