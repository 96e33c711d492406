* Duty corrector input stage
.subckt dcc_input in vcon en out vdd vss

* pull out low against a vcon-set load
XMpull out vcon vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMdown out in foot vss sg13_lv_nmos w=1u l=0.5u
XMfoot foot en vss vss sg13_lv_nmos w=1u l=0.13u

* park out high while disabled
XMpark out en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

Cwout out vss {cwire}
Cwfoot foot vss {cwire}
.ends
