Hopslice preamplifier feedback loop, double injection at both Mf gate wires
.include ../spice/hopslice.spice
.include blocks.inc

.param vdd=1.2 vcm={vdd-0.3}

* SUPPLY, REFERENCE, INPUTS AT COMMON MODE
vvdd vdd 0 {vdd}
iref vdd iref 100u
vck ck 0 0
vtrim trim_en 0 0
vcode0 d0 0 0
vcode1 d1 0 0
vcode2 d2 0 0
vcode3 d3 0 0
vcode4 d4 0 0
vcode5 d5 0 {vdd}
vdatap datap_open 0 {vcm}
vdatan datan_open 0 {vcm}
rdatap datap_open inp 50
rdatan datan_open inn 50

* THE BLOCKS AS IN HOPSLICE, FEEDBACK WIRES OPEN
xbias vdd 0 iref vbn vbp vcm vbd hs_bias
xgate vdd 0 inp inn trim_en vcm gp gn hs_tgate
xpre vdd 0 gp gn vbn vbp xp xn yp yn fbp fbn hs_preamp
xdac vdd 0 vbd xp xn d0 d1 d2 d3 d4 d5 trim_en hs_dac
xlatch vdd 0 ck yp yn sn rn hs_latch
xsr vdd 0 sn rn dout doutb hs_srlatch
cdout dout 0 20f
cdoutb doutb 0 20f
xwires vdd 0 gp gn xp xn yp yn sn rn vbn vbd hs_wires

* INJECTION: series voltage, then shunt current, both balanced
vbreakp fbp yp dc 0 ac 0.5
vbreakn fbn yn dc 0 ac 0.5 180
ibreakp 0 fbp dc 0 ac 0
ibreakn 0 fbn dc 0 ac 0

.control
ac dec 40 1meg 100g
let tv = -(v(yp) - v(yn)) / (v(fbp) - v(fbn))
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @ibreakp[acmag] = 0.5
alter @ibreakn[acmag] = 0.5
alter @ibreakn[acphase] = 180
ac dec 40 1meg 100g
let returned = -(i(vbreakp) - i(vbreakn))
let ti = -returned / (1 + returned)
let tv = ac1.tv
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
let frequency = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata loop.txt tv_re tv_im ti_re ti_im
* CPU TIME
shell cut -d " " -f 14-15 /proc/$$/stat | sed "s/^/ngspice cpu ticks /"
.endc
.end
