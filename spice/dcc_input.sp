* Duty corrector input stage
.subckt dcc_input in vcon en out vdd vss

* pull out low against a vcon-set load
* This is the pseudo-NMOS control input stage of "1~99% Input Duty 50% Output
* Duty Cycle Corrector" (H.-Y. Huang, C.-M. Liang and W.-M. Chiu), Section II
* and Fig. 1. A weak pull-up delays the rising edge, and a strong one lifts the
* low level and delays the falling edge, so vcon moves the high time both ways.
Npull out vcon vdd vdd pmos_lvt l=20n nfin=6 ; 1.5x the pull-down, for range both ways
Ndown out in foot vss nmos_lvt l=20n nfin=4 ; the only gate on in
Nfoot foot en vss vss nmos_lvt l=20n nfin=6

* park out high while disabled
Npark out en vdd vdd pmos_lvt l=20n nfin=1

Cwfoot foot vss {cwire}
.ends
