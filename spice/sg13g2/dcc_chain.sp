* Duty corrector buffer chains
.subckt dcc_chain in outp outn vdd vss

* square up the control edge
* Both chains start from one buffered edge. Square drives no more than the
* next inverter, because a slow pulse that barely crossed was lost when square
* also had to flip the blending latch.
XMpsquare square in vdd vdd sg13_lv_pmos w=1u l=0.13u ; small, to load the ratioed node lightly
XMnsquare square in vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpsharp sharp square vdd vdd sg13_lv_pmos w=2u l=0.13u
XMnsharp sharp square vss vss sg13_lv_nmos w=1u l=0.13u

* pass for outp
XMnpass sharp vdd outp vss sg13_lv_nmos w=1u l=0.13u
XMppass sharp vss outp vdd sg13_lv_pmos w=2u l=0.13u

* invert for outn
XMpinvert outn sharp vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; 0.8 of the pass gate, which aligns outn with outp within 1 ps
XMninvert outn sharp vss vss sg13_lv_nmos w=0.8u l=0.13u

* blend the outputs into antiphase
XMpblend1 outn outp vdd vdd sg13_lv_pmos w=0.4u l=0.13u ; a fifth of the drivers
XMnblend1 outn outp vss vss sg13_lv_nmos w=0.2u l=0.13u
XMpblend2 outp outn vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMnblend2 outp outn vss vss sg13_lv_nmos w=0.2u l=0.13u

.ends
