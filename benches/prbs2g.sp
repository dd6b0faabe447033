Hopslice PRBS7 slice at 2 Gb/s, 8 mV peak differential
.include ../spice/hopslice.spice
.include blocks.inc
.include fixture.inc
.include stimulus/prbs7_2g.inc

.param vdd=1.2
.param rate=2g edge=40p clock_delay=225p amp=8m vcm={vdd-0.3}
* untrimmed part: FUSE 000000 gives DAC code 100000
.param trim=0 code0=0 code1=0 code2=0 code3=0 code4=0 code5=1

.save v(ck) v(dout) v(inp) v(inn)
.tran 10p 71.8n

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
