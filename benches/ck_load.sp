Hopslice CK pin load, the charge of each clock edge through the 50 ohm source and the capacitance at CK low
.include ../spice/hopslice.spice
.include blocks.inc
.include fixture.inc

.param vdd=1.2
.param rate=1.25g edge=40p clock_delay=375p amp=8m vcm={vdd-0.3}
.param trim=0 code0=0 code1=0 code2=0 code3=0 code4=0 code5=1

* 8 mV held, so the StrongARM decides the same way on every edge
vdatap datap_open 0 dc {vcm+amp/2}
vdatan datan_open 0 dc {vcm-amp/2}

.save i(vck) v(ck)
.tran 1p 3.2n

.control
set num_threads=1
run
* Third clock period: CK rises at 1.975 ns and falls at 2.375 ns. CK only drives gates, so the charge
* that the source gives on an edge over the swing is the capacitance that the edge sees.
meas tran swing find v(ck) at=2.35n
meas tran rise_charge integ i(vck) from=1.975n to=2.375n
meas tran fall_charge integ i(vck) from=2.375n to=2.775n
let ck_rise_ff = -rise_charge / swing * 1e15
let ck_fall_ff = fall_charge / swing * 1e15
print ck_rise_ff ck_fall_ff

* small-signal capacitance with CK held low, the StrongARM in reset
alter @vck[acmag] = 1
ac lin 1 1g 1g
let admittance = -i(vck) / v(ck)
let ck_low_ff = imag(admittance) / (2 * pi * 1e9) * 1e15
print ck_low_ff
.endc
.end
