Hopslice preamplifier feedback loop, double injection at both Mf gates
.include ../spice/hopslice.spice
.include blocks.inc

.param vdd=1.2 vcm={vdd-0.3}

* SUPPLY, REFERENCE, INPUTS AT COMMON MODE
vvdd vdd 0 {vdd}
iref vdd iref 100u
vck ck 0 0
vtrim trim_en 0 0
vhalf half 0 0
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

* THE EXTRACTED MACRO, ITS FEEDBACK GATES MOVED TO FBP AND FBN
* hopslice/loop.py writes hopslice_open from the extracted netlist and runs this deck.
xdut vdd 0 inp inn ck iref trim_en half d0 d1 d2 d3 d4 d5 dout doutb fbp fbn yp yn hopslice_open
cdout dout 0 20f
cdoutb doutb 0 20f

* INJECTION: series voltage, then shunt current, both balanced
vbreakp fbp yp dc 0 ac 0.5
vbreakn fbn yn dc 0 ac 0.5 180
ibreakp 0 fbp dc 0 ac 0
ibreakn 0 fbn dc 0 ac 0

.control
set num_threads=1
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
