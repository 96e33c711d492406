* Divide-by-4 prescaler
.subckt prescaler in rst out vdd vss

* first toggle flop, clocked by in
Np11 a1 q1 vdd vdd pmos_lvt l=20n nfin=4
Np12 x1 in a1 vdd pmos_lvt l=20n nfin=4
Nn11 x1 q1 vss vss nmos_lvt l=20n nfin=2
Np13 y1 in vdd vdd pmos_lvt l=20n nfin=4
Nn12 y1 x1 c1 vss nmos_lvt l=20n nfin=4
Nn13 c1 in vss vss nmos_lvt l=20n nfin=4
Np14 q1 y1 vdd vdd pmos_lvt l=20n nfin=6
Nn14 q1 in d1 vss nmos_lvt l=20n nfin=6
Nn15 d1 y1 vss vss nmos_lvt l=20n nfin=6

* second toggle flop, clocked by q1
Np21 a2 out vdd vdd pmos_lvt l=20n nfin=4
Np22 x2 q1 a2 vdd pmos_lvt l=20n nfin=4
Nn21 x2 out vss vss nmos_lvt l=20n nfin=2
Np23 y2 q1 vdd vdd pmos_lvt l=20n nfin=6
Nn22 y2 x2 c2 vss nmos_lvt l=20n nfin=6
Nn23 c2 q1 vss vss nmos_lvt l=20n nfin=6
Np24 out y2 vdd vdd pmos_lvt l=20n nfin=16 ; drives every clock gate of the counter
Nn24 out q1 d2 vss nmos_lvt l=20n nfin=16
Nn25 d2 y2 vss vss nmos_lvt l=20n nfin=16

* reset
* Pulling y low sets both flops high whatever the clock does. y1 fights its
* precharge device while in is low, so Nr1 is made twice as wide.
Nr1 y1 rst vss vss nmos_lvt l=20n nfin=8
Nr2 y2 rst vss vss nmos_lvt l=20n nfin=4

* wire loads
Cwa1 a1 vss {cwire}
Cwx1 x1 vss {cwire}
Cwy1 y1 vss {cwire}
Cwc1 c1 vss {cwire}
Cwd1 d1 vss {cwire}
Cwq1 q1 vss {cwire}
Cwa2 a2 vss {cwire}
Cwx2 x2 vss {cwire}
Cwy2 y2 vss {cwire}
Cwc2 c2 vss {cwire}
Cwd2 d2 vss {cwire}
.ends
