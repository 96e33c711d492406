* Duty corrector buffer chains
.subckt dcc_chain in outp outn vdd vss

* square up the control edge
XMpsquare square in vdd vdd sg13_lv_pmos w=2u l=0.13u
XMnsquare square in vss vss sg13_lv_nmos w=1u l=0.13u

* invert for outp
XMptrue outp square vdd vdd sg13_lv_pmos w=2u l=0.13u
XMntrue outp square vss vss sg13_lv_nmos w=1u l=0.13u

* pass for outn
XMnpass square vdd outn vss sg13_lv_nmos w=1u l=0.13u
XMppass square vss outn vdd sg13_lv_pmos w=2u l=0.13u

* blend the outputs into antiphase
XMpblend1 outn outp vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMnblend1 outn outp vss vss sg13_lv_nmos w=0.2u l=0.13u
XMpblend2 outp outn vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMnblend2 outp outn vss vss sg13_lv_nmos w=0.2u l=0.13u

Cwsquare square vss {cwire}
Cwoutp outp vss {cwire}
Cwoutn outn vss {cwire}
.ends
