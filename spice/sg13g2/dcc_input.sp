* Duty corrector input stage
.subckt dcc_input in vcon en out vdd vss

* pull out low against a vcon-set load
* A weak pull-up delays the rising edge of out, and a strong one slows its
* falling edge against the pull-down, so vcon moves the high time both ways.
XMpull out vcon vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; matches the pull-down near vcon = 0.35 V; short, for a current near linear in vcon and a small drain
XMdown out in foot vss sg13_lv_nmos w=1u l=0.5u ; long, for about 150 uA with the gate area of a 4 um input
XMfoot foot en vss vss sg13_lv_nmos w=1u l=0.13u

* park out high while disabled
XMpark out en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

.ends
