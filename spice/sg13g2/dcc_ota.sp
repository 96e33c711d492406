* Duty corrector amplifier
.subckt dcc_ota vcp vcn en vcon vdd vss

* compare with the NMOS half
* Each half is a pair without a tail source, so vcon is the only
* high-impedance node. The pump holds vcp and vcn near the gate voltage of
* its own sink pair, so the NMOS half draws a fixed share of the pump current.
XMin_np pdiode vcp foot vss sg13_lv_nmos w=2u l=2.5u ; 0.4 of the pump's sink density, about 4 uA
XMin_nn vcon vcn foot vss sg13_lv_nmos w=2u l=2.5u
XMload_pd pdiode pdiode vdd vdd sg13_lv_pmos w=4u l=1u ; wide, for a small saturation voltage at vcon
XMload_pm vcon pdiode vdd vdd sg13_lv_pmos w=4u l=1u

* compare with the PMOS half
XMin_pp ndiode vcp vdd vdd sg13_lv_pmos w=1u l=2u ; about 2.5 uA at 0.7 V below vdd
XMin_pn vcon vcn vdd vdd sg13_lv_pmos w=1u l=2u
XMload_nd ndiode ndiode foot vss sg13_lv_nmos w=2u l=1u
XMload_nm vcon ndiode foot vss sg13_lv_nmos w=2u l=1u

* set the single pole
* With the input stage's gate and the drains, vcon carries some 120 fF. A
* larger Cout slows the loop's slowest pole, near ro * Cout, at the low-gain
* corners.
XCout vcon vss cap_cmim w=7.3u l=7.3u ; 80 fF

* park vcon at vdd while disabled
* The footer stops every current and vcon rises to vdd, which also turns off
* the pull-up of the input stage.
XMfoot foot en vss vss sg13_lv_nmos w=2u l=0.13u
XMpark vcon en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

.ends
