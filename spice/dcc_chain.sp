* Duty corrector buffer chains
.subckt dcc_chain in outp outn vdd vss

* square up the control edge
* Both chains start from this one squared edge, so the slow, ratioed edge of
* the input stage reaches them alike at every vcon.
Npsquare square in vdd vdd pmos_lvt l=20n nfin=3
Nnsquare square in vss vss nmos_lvt l=20n nfin=3

* invert for outp
Nptrue outp square vdd vdd pmos_lvt l=20n nfin=4
Nntrue outp square vss vss nmos_lvt l=20n nfin=4

* pass for outn
Nnpass square vdd outn vss nmos_lvt l=20n nfin=4 ; matches one inverter delay
Nppass square vss outn vdd pmos_lvt l=20n nfin=4

* blend the outputs into antiphase
* The weak cross-coupled pair is the phase blending of the mutually corrected
* chains in "1~99% Input Duty 50% Output Duty Cycle Corrector", Section II.
Npblend1 outn outp vdd vdd pmos_lvt l=20n nfin=1
Nnblend1 outn outp vss vss nmos_lvt l=20n nfin=1
Npblend2 outp outn vdd vdd pmos_lvt l=20n nfin=1
Nnblend2 outp outn vss vss nmos_lvt l=20n nfin=1

Cwsquare square vss {cwire}
.ends
