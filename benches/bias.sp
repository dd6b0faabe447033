Hopslice bias levels at the operating point, latch in reset
.include ../spice/hopslice.spice
.include blocks.inc
.include fixture.inc

.param vdd=1.2
.param rate=1.25g edge=40p clock_delay=375p amp=0 vcm={vdd-0.3}
.param trim=0 code0=0 code1=0 code2=0 code3=0 code4=0 code5=1

vdatap datap_open 0 dc {vcm}
vdatan datan_open 0 dc {vcm}

.control
set num_threads=1
op
let vbn_mv = v(xdut.vbn) * 1e3
let vbp_mv = v(xdut.vbp) * 1e3
let vcm_mv = v(xdut.vcm) * 1e3
let vbd_mv = v(xdut.vbd) * 1e3
print vbn_mv vbp_mv vcm_mv vbd_mv
* CPU TIME
shell cut -d " " -f 14-15 /proc/$$/stat | sed "s/^/ngspice cpu ticks /"
.endc
.end
