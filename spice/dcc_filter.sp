* Duty corrector loop filter
.subckt dcc_filter vcp vcn eq vdd vss

* bypass each side
* This is the differential second-order filter of "1~99% Input Duty 50% Output
* Duty Cycle Corrector", Section II.B and Fig. 3(c).
C1p vcp vss {500f*cscale}
C1n vcn vss {500f*cscale}

* add the Miller branch and its zero
Rzero vcp miller {2k*rscale}
Cmiller miller vcn {1.5p*cscale}

* equalise to mid-supply
* eq ties both nodes to a vdd/2 divider as well as to each other, because a
* long standby can leave them both at a rail where the pump has no headroom.
* The divider draws current only while eq is high, and its lower end doubles
* as the inverted eq for the PMOS halves of the ties.
Rtop vdd mid {1k*rscale}
Rbottom mid divider {1k*rscale}
Ndivider divider eq vss vss nmos_slvt l=20n nfin=8
Ntie_p vcp eq mid vss nmos_slvt l=20n nfin=8
Ntie_n vcn eq mid vss nmos_slvt l=20n nfin=8
Nptie_p vcp divider mid vdd pmos_lvt l=20n nfin=8 ; lvt, for low leakage at 125 C
Nptie_n vcn divider mid vdd pmos_lvt l=20n nfin=8

Cwmiller miller vss {cwire}
Cwmid mid vss {cwire}
Cwdivider divider vss {cwire}
.ends
