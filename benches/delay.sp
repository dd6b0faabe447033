Hopslice clock to output delay at 8 mV held, both output edges
.include ../spice/hopslice.spice
.include blocks.inc
.include fixture.inc

.param vdd=1.2
.param rate=1.25g edge=40p clock_delay=375p amp=8m vcm={vdd-0.3}
.param trim=0 code0=0 code1=0 code2=0 code3=0 code4=0 code5=1

* input flips at every bit boundary, so DOUT toggles on every CK edge
vdatap datap_open 0 PULSE({vcm-amp/2} {vcm+amp/2} {800p-edge/2} {edge} {edge} {800p-edge} 1.6n)
vdatan datan_open 0 PULSE({vcm+amp/2} {vcm-amp/2} {800p-edge/2} {edge} {edge} {800p-edge} 1.6n)

.save v(ck) v(dout)
.tran 1p 9.9n 0 5p

.control
set num_threads=1
run
let ck = v(ck)
let dout = v(dout)
set wr_singlescale
set wr_vecnames
wrdata edges.txt ck dout
* CPU TIME
shell cut -d " " -f 14-15 /proc/$$/stat | sed "s/^/ngspice cpu ticks /"
.endc
.end
