Hopslice preamplifier gain and bandwidth from the pins, latch in reset
.include ../spice/hopslice.spice
.include blocks.inc
.include fixture.inc

.param vdd=1.2
.param rate=1.25g edge=40p clock_delay=375p amp=0 vcm={vdd-0.3}
.param trim=0 code0=0 code1=0 code2=0 code3=0 code4=0 code5=1

* CK stays at its PULSE start value, low, so the StrongARM sits in reset as a load
vdatap datap_open 0 dc {vcm} ac 0.5
vdatan datan_open 0 dc {vcm} ac 0.5 180

.ac dec 40 1meg 40g

.control
set num_threads=1
* net levels for the headroom, which the post script takes against the schematic's Vdsat table
op
let supply_level_mv = v(vdd) * 1e3
let s1_level_mv = v(xdut.xpre.s1) * 1e3
let s2_level_mv = v(xdut.xpre.s2) * 1e3
let sf_level_mv = v(xdut.xpre.sf) * 1e3
let xp_level_mv = v(xdut.xp) * 1e3
let xn_level_mv = v(xdut.xn) * 1e3
let yp_level_mv = v(xdut.yp) * 1e3
let yn_level_mv = v(xdut.yn) * 1e3
let x_level_mv = (xp_level_mv + xn_level_mv) / 2
let y_level_mv = (yp_level_mv + yn_level_mv) / 2
print supply_level_mv s1_level_mv s2_level_mv sf_level_mv xp_level_mv xn_level_mv yp_level_mv yn_level_mv
print x_level_mv y_level_mv

run
let output = db(v(xdut.yp) - v(xdut.yn))
meas ac gain_db find output at=1meg
let corner_level = gain_db - 3
meas ac bw when output=corner_level fall=1
meas ac peak_db max output
let bw_ghz = bw / 1e9
let peaking_db = peak_db - gain_db
print bw_ghz peaking_db

* response for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata gain.txt output
* CPU TIME
shell cut -d " " -f 14-15 /proc/$$/stat | sed "s/^/ngspice cpu ticks /"
.endc
.end
