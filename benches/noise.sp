Hopslice input-referred noise estimate, preamplifier and latch
.include ../spice/hopslice.spice
.include blocks.inc
.include fixture.inc
.include hs_latch_schematic.inc

.param vdd=1.2
.param rate=1.25g edge=40p clock_delay=375p amp=0 vcm={vdd-0.3}
.param trim=0 code0=0 code1=0 code2=0 code3=0 code4=0 code5=1

vdatap datap_open 0 dc {vcm} ac 0.5
vdatan datan_open 0 dc {vcm} ac 0.5 180

* LATCH AT ITS EVALUATION BIAS
* A schematic copy of hs_latch, clocked once, gives the input pair's gm over the integration time,
* so the latch term is a schematic figure whichever view of hs_latch the rest of the bench simulates.
vlatch_cm latch_cm 0 0.9
vpulse_ck pulse_open 0 PULSE(0 {vdd} 100p 50p 50p 400p 1n)
rpulse_ck pulse_open pulse_ck 50
xlatch_time vdd 0 pulse_ck latch_cm latch_cm time_sn time_rn hs_latch_schematic
bkelvin kelvin 0 v=temper+273.15
rkelvin kelvin 0 1meg

.control
set num_threads=1
* preamplifier, output noise over its gain
ac dec 40 1meg 20g
let output = v(xdut.yp) - v(xdut.yn)
let magnitude = mag(output)
meas ac gain find magnitude at=1meg
set gain_value = "$&gain"
noise v(xdut.yp, xdut.yn) vdatap dec 40 1meg 20g
let preamp_mv = onoise_total / $gain_value * 1e3
print preamp_mv
set preamp_value = "$&preamp_mv"

* latch common mode follows the preamplifier's output
op
let output_cm = (v(xdut.yp) + v(xdut.yn)) / 2
alter vlatch_cm dc = $&output_cm
let kelvin = v(kelvin)
let half_supply = v(vdd) / 2
let drain_threshold = v(vdd) - 0.45
set kelvin_value = "$&kelvin"
set half_value = "$&half_supply"
set drain_value = "$&drain_threshold"
save v(pulse_ck) v(xlatch_time.drain_p) @n.xlatch_time.xinp.nsg13_lv_nmos[gm]
tran 1p 400p
meas tran clock_start when v(pulse_ck)=$half_value rise=1
meas tran integrated when v(xlatch_time.drain_p)=$drain_value fall=1
meas tran pair_gm avg @n.xlatch_time.xinp.nsg13_lv_nmos[gm] from=$&clock_start to=$&integrated
set gm_value = "$&pair_gm"
let integration_ps = (integrated - clock_start) * 1e12
* thermal noise factor 1.5 for the short input devices
let latch_schematic_mv = sqrt(4 * 1.380649e-23 * $kelvin_value * 1.5 / ($gm_value * (integrated - clock_start))) * 1e3
let latch_referred_mv = latch_schematic_mv / $gain_value
let input_mv_rms = sqrt($preamp_value^2 + latch_referred_mv^2)
print integration_ps latch_schematic_mv latch_referred_mv input_mv_rms
* CPU TIME
shell cut -d " " -f 14-15 /proc/$$/stat | sed "s/^/ngspice cpu ticks /"
.endc
.end
