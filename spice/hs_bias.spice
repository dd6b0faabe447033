.subckt hs_bias VDD VSS IREF VBN VBP VCM

* REFERENCE
XMREF IREF IREF VSS VSS sg13_lv_nmos w=20u l=1u ng=10 $ ten 2u/1u units at 10 uA each
XRBN IREF VBN VSS rppd w=0.5u l=3.5u b=0 $ about 2 kohm, isolates VBN from the pin
XCBN VBN VSS cap_cmim w=25u l=25u $ about 0.9 pF against kickback

* CASCODE GATE BIAS
XMPS pmos_gate VBN VSS VSS sg13_lv_nmos w=2u l=1u
XMPD pmos_gate pmos_gate VDD VDD sg13_lv_pmos w=16u l=1u
XMPO cascode_gate pmos_gate VDD VDD sg13_lv_pmos w=8u l=1u $ 5 uA, wide for headroom at 1.08 V
XMSB stack stack VSS VSS sg13_lv_nmos w=1u l=1u $ reference density
XMST cascode_gate cascode_gate stack VSS sg13_lv_nmos w=8u l=2u

* BLEED GATE BIAS
* The diode has the finger of the preamplifier's bleeders, so VBP sets 6.7 uA/um in them.
XMBS VBP VBN VSS VSS sg13_lv_nmos w=10u l=1u ng=5 $ 5 units, 50 uA
XMBD VBP VBP VDD VDD sg13_lv_pmos w=7.5u l=0.2u ng=3
XCBP VBP VDD cap_cmim w=20u l=20u

* VCM
* The cascode fixes the sink current, so the drop across the rppd does not move with VDD.
XMVS vcm_tail VBN VSS VSS sg13_lv_nmos w=6u l=1u ng=3 $ 29 uA at the lower Vds
XMVC VCM cascode_gate vcm_tail VSS sg13_lv_nmos w=12u l=2u ng=3
XRVCM VDD VCM VSS rppd w=0.5u l=20u b=0 $ about 10.3 kohm for 0.3 V
XCVCM VCM VDD cap_cmim w=10u l=10u
.ends hs_bias
