* Reference buffer
.subckt refbuf in out vdd vss

* buffer in two stages
Nin_p mid in vdd vdd pmos_lvt l=20n nfin=3
Nin_n mid in vss vss nmos_lvt l=20n nfin=2
Nout_p out mid vdd vdd pmos_lvt l=20n nfin=9  ; about 30 fins of clock load
Nout_n out mid vss vss nmos_lvt l=20n nfin=6

Cwmid mid vss {cwire}
.ends
