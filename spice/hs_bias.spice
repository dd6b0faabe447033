.subckt hs_bias VDD VSS IREF VBN VBP VCM VBD

* REFERENCE
* Low-voltage cascode. Each cascode over a copy of the first tail in this block is an input pair device
* with its gate at VCM, so the copy sits at the first tail's drain level. Those of the reference and of
* the DAC copy run at about half the pair's current density, which makes up for VCM sitting 25 mV below
* the input level at the slow corners. At tt and the fast corners VBN leaves no room for the reference
* cascode, which runs in triode, and the lower device sits just below VBN.
* The lower device's gate is taken from the pin ahead of the isolation rppd, so that the rppd and the
* VBN capacitance stay out of the reference loop.
XMREF reference_drain IREF VSS VSS sg13_lv_nmos w=60u l=1u ng=10 $ ten tail units at 10 uA
XMRC IREF VCM reference_drain VSS sg13_lv_nmos w=17.1u l=0.2u ng=6
XRBN IREF VBN VSS rppd w=0.5u l=3.5u b=0 $ about 2 kohm, isolates VBN from the pin
XCBN VBN VSS cap_cmim w=25u l=25u $ about 0.9 pF against kickback

* VCM
* The diode-connected cascode holds the sink at the first tail's drain level.
XMVS vcm_tail VBN VSS VSS sg13_lv_nmos w=18u l=1u ng=3 $ three tail units
XMVC VCM VCM vcm_tail VSS sg13_lv_nmos w=2.85u l=0.2u
XRVCM VDD VCM VSS rppd w=0.5u l=19u b=0 $ about 10 kohm for 0.3 V
XCVCM VCM VDD cap_cmim w=10u l=10u

* DAC UNIT REFERENCE
* A copy of the first tail at its drain level is mirrored into eight DAC unit devices, so the unit
* keeps its ratio to the tail. Their drains sit at the DAC cell level below a copy of the steering
* switch where VBD leaves room for it.
XMDT dac_copy VBN VSS VSS sg13_lv_nmos w=18u l=1u ng=3 $ three tail units
XMDC dac_mirror VCM dac_copy VSS sg13_lv_nmos w=5.7u l=0.2u ng=2
XMDP dac_mirror dac_mirror VDD VDD sg13_lv_pmos w=10u l=2u ng=2
XMDO VBD dac_mirror VDD VDD sg13_lv_pmos w=8.5u l=2u ng=2 $ 25.5 uA, 3.2 uA a unit for the reach at slow_cold
XMDS VBD VDD unit_drain VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 $ steering switch density
XMDU unit_drain VBD VSS VSS sg13_lv_nmos w=14.4u l=4.35u ng=8 $ eight DAC units
XCBD VBD VSS cap_cmim w=20u l=20u

* BLEED GATE BIAS
* Five tail units at the first tail's drain level sink a PMOS low-voltage cascode. Its lower device
* has the bleeders' finger and sits at their source-drain voltage, which the rppd drop above the
* cascode gate diode sets. That drop follows the R1 drop over the corners.
XMBS bleed_tail VBN VSS VSS sg13_lv_nmos w=30u l=1u ng=5 $ five tail units, 50 uA
XMBC VBP VCM bleed_tail VSS sg13_lv_nmos w=5.7u l=0.2u ng=2
XMPR bleed_drain VBP VDD VDD sg13_lv_pmos w=7.5u l=0.2u ng=3
XMPC VBP pmos_cascode bleed_drain VDD sg13_lv_pmos w=20u l=0.2u ng=8
XMPS pmos_cascode VBN VSS VSS sg13_lv_nmos w=6u l=1u $ one tail unit
XMPB pmos_cascode pmos_cascode pmos_top VDD sg13_lv_pmos w=4u l=0.2u ng=2 $ cascode density
XRPB VDD pmos_top VSS rppd w=0.5u l=60u b=0 $ about 31 kohm for the 0.31 V X drop at slow_cold
XCBP VBP VDD cap_cmim w=20u l=20u
.ends hs_bias
