Hopslice recovery from large bits, one 8 mV bit of the other sign after each run
.include ../spice/hopslice.spice
.include blocks.inc
.include fixture.inc
.include stimulus/overload_1g25.inc

.param vdd=1.2
.param rate=1.25g edge=40p clock_delay=375p vcm={vdd-0.3}
.param large=300m small=8m
.param trim=0 code0=0 code1=0 code2=0 code3=0 code4=0 code5=1

.save v(ck) v(dout) v(inp) v(inn)
.tran 10p 82n

.control
set num_threads=1
run
let ck = v(ck)
let dout = v(dout)
let data = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata decisions.txt ck dout data
* CPU TIME
shell cut -d " " -f 14-15 /proc/$$/stat | sed "s/^/ngspice cpu ticks /"
.endc
.end
