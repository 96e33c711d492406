* Duty corrector loop filter
.subckt dcc_filter vcp vcn eq en vdd vss

* bypass each side
* The OTA's and the pump's gates add some 70 fF to each side. C1 halves the
* clock ripple, which the amplifier's pairs rectify, and with Rzero it keeps
* the filter's upper pole near 2.4e9 rad/s.
XC1p vcp vss cap_cmim w=8.2u l=8.2u ; 100 fF
XC1n vcn vss cap_cmim w=8.2u l=8.2u

* add the Miller branch and its zero
XRzero vcp miller vss rppd w=0.5u l=9.7u b=0 ; 5 kohm, zero near 8e7 rad/s
XCmiller miller vcn cap_cmim w=40u l=40u ; 2.4 pF, for an integral path that settles the low-gain corners in about 40 ns

* hold both nodes at mid-supply in standby
* Only this divider holds vcp and vcn while eq is high and en low. rhigh
* keeps it to 0.5 uA at tt, and its 2300 ppm/K and process corner cancel, so
* it draws about 0.8 uA at bcs and 125 C.
XRhold_top_1 vdd hold_1 vss rhigh w=0.5u l=100u b=0
XRhold_top_2 hold_1 hold_2 vss rhigh w=0.5u l=100u b=0
XRhold_top_3 hold_2 mid vss rhigh w=0.5u l=100u b=0
XRhold_bottom_1 mid hold_3 vss rhigh w=0.5u l=100u b=0
XRhold_bottom_2 hold_3 hold_4 vss rhigh w=0.5u l=100u b=0
XRhold_bottom_3 hold_4 vss vss rhigh w=0.5u l=100u b=0
XMtie_p vcp eq mid vss sg13_lv_nmos w=1u l=0.13u
XMtie_n vcn eq mid vss sg13_lv_nmos w=1u l=0.13u

* decode the wake pulse
XMnand_eq wakeb eq vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMnand_en wakeb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMnand_eq_n wakeb eq stack vss sg13_lv_nmos w=0.5u l=0.13u
XMnand_en_n stack en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMwake_p wake wakeb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMwake_n wake wakeb vss vss sg13_lv_nmos w=0.5u l=0.13u

* pull hard to mid-supply in the wake pulse
* The leaked nodes start at the rails, where the pump has no headroom, so a
* 2 kohm divider pulls their mean to mid-supply and a short through both
* gate polarities closes the gap between them within the 12 ns pulse.
XMtop top wakeb vdd vdd sg13_lv_pmos w=4u l=0.13u
XRtop top mid vss rppd w=0.5u l=3u b=0
XRbottom mid bottom vss rppd w=0.5u l=3u b=0
XMbottom bottom wake vss vss sg13_lv_nmos w=2u l=0.13u
XMptie_p vcp wakeb mid vdd sg13_lv_pmos w=4u l=0.13u
XMptie_n vcn wakeb mid vdd sg13_lv_pmos w=4u l=0.13u
XMshort_n vcp wake vcn vss sg13_lv_nmos w=4u l=0.13u
XMshort_p vcp wakeb vcn vdd sg13_lv_pmos w=8u l=0.13u

* empty the Miller capacitor in the wake pulse
* Through Rzero alone it keeps some 0.45 V of its leaked charge after 12 ns
* and throws vcp and vcn apart when eq falls, so it is shorted directly.
XMempty_n miller wake vcn vss sg13_lv_nmos w=4u l=0.13u
XMempty_p miller wakeb vcn vdd sg13_lv_pmos w=8u l=0.13u

.ends
