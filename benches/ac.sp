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
* smallest Vds - Vdsat in the preamplifier
op
let margin = 1
let headroom = @n.xdut.xpre.xm1p.nsg13_lv_nmos[vds] - @n.xdut.xpre.xm1p.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = @n.xdut.xpre.xm1n.nsg13_lv_nmos[vds] - @n.xdut.xpre.xm1n.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = @n.xdut.xpre.xt1.nsg13_lv_nmos[vds] - @n.xdut.xpre.xt1.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = @n.xdut.xpre.xm2p.nsg13_lv_nmos[vds] - @n.xdut.xpre.xm2p.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = @n.xdut.xpre.xm2n.nsg13_lv_nmos[vds] - @n.xdut.xpre.xm2n.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = @n.xdut.xpre.xt2.nsg13_lv_nmos[vds] - @n.xdut.xpre.xt2.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = @n.xdut.xpre.xmfp.nsg13_lv_nmos[vds] - @n.xdut.xpre.xmfp.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = @n.xdut.xpre.xmfn.nsg13_lv_nmos[vds] - @n.xdut.xpre.xmfn.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = @n.xdut.xpre.xtf.nsg13_lv_nmos[vds] - @n.xdut.xpre.xtf.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xdut.xpre.xbxp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xbxp.nsg13_lv_pmos[vdss])
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xdut.xpre.xbxn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xbxn.nsg13_lv_pmos[vdss])
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xdut.xpre.xbyp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xbyp.nsg13_lv_pmos[vdss])
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xdut.xpre.xbyn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpre.xbyn.nsg13_lv_pmos[vdss])
if headroom < margin
  let margin = headroom
end
let headroom_mv = margin * 1e3
let x_level_mv = (v(xdut.xp) + v(xdut.xn)) / 2 * 1e3
let y_level_mv = (v(xdut.yp) + v(xdut.yn)) / 2 * 1e3
print headroom_mv x_level_mv y_level_mv
set headroom_value = "$&headroom_mv"

run
let output = db(v(xdut.yp) - v(xdut.yn))
meas ac gain_db find output at=1meg
let corner_level = gain_db - 3
meas ac bw when output=corner_level fall=1
meas ac peak_db max output
let bw_ghz = bw / 1e9
let peaking_db = peak_db - gain_db
print bw_ghz peaking_db
.endc
.end
