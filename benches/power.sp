Hopslice supply power, PRBS7 at 1.25 Gb/s, DAC at full scale
.include ../spice/hopslice.spice
.include blocks.inc
.include fixture.inc
.include stimulus/prbs7_1g25.inc

.param vdd=1.2
.param rate=1.25g edge=40p clock_delay=375p amp=8m vcm={vdd-0.3}
* DAC current is the same at every code, so code 111111 stands for full scale
.param trim=0 code0=1 code1=1 code2=1 code3=1 code4=1 code5=1

.save i(vvdd) v(vdd)
.tran 10p 113.1n

.control
set num_threads=1
run
meas tran supply_current avg i(vvdd) from=10.4n to=112n
meas tran supply_level avg v(vdd) from=10.4n to=112n
let total_mw = -supply_current * supply_level * 1e3
print total_mw
* CPU TIME
shell cut -d " " -f 14-15 /proc/$$/stat | sed "s/^/ngspice cpu ticks /"
.endc
.end
