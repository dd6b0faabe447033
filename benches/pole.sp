Hopslice input pole from the source to the preamplifier gates, latch in reset
.include ../spice/hopslice.spice
.include blocks.inc
.include fixture.inc

.param vdd=1.2
.param rate=1.25g edge=40p clock_delay=375p amp=0 vcm={vdd-0.3}
.param trim=0 code0=0 code1=0 code2=0 code3=0 code4=0 code5=1

vdatap datap_open 0 dc {vcm} ac 0.5
vdatan datan_open 0 dc {vcm} ac 0.5 180

.ac dec 40 1meg 40g

.control
set num_threads=1
run
let gates = mag(v(xdut.gp) - v(xdut.gn))
meas ac gates_dc find gates at=1meg
let pole_level = gates_dc / sqrt(2)
meas ac pole when gates=pole_level fall=1
let pole_ghz = pole / 1e9
print pole_ghz
* CPU TIME
shell cut -d " " -f 14-15 /proc/$$/stat | sed "s/^/ngspice cpu ticks /"
.endc
.end
