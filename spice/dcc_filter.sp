* Duty corrector loop filter
.subckt dcc_filter vcp vcn eq en vdd vss

* bypass each side
* This is the differential second-order filter of "1~99% Input Duty 50% Output
* Duty Cycle Corrector", Section II.B and Fig. 3(c).
C1p vcp vss {250f*cscale} ; with Cmiller, sets a duty loop time constant near 3 ns
C1n vcn vss {250f*cscale}

* add the Miller branch and its zero
Rzero vcp miller {4k*rscale} ; zero near 53 MHz
Cmiller miller vcn {0.75p*cscale}

* hold both nodes at mid-supply
* eq ties both nodes to a vdd/2 divider as well as to each other, because a
* long standby can leave them both at a rail where the pump has no headroom.
* Through standby (eq high, en low) only the 2 Mohm divider holds them, so the
* corrector draws no current there. The 1k/1k divider and the PMOS halves of
* the ties act only in the wake pulse, while eq and en are both high.
Rhold_top vdd mid {1meg*rscale}
Rhold_bottom mid vss {1meg*rscale}
Ntie_p vcp eq mid vss nmos_slvt l=20n nfin=8
Ntie_n vcn eq mid vss nmos_slvt l=20n nfin=8
Nptie_p vcp wakeb mid vdd pmos_lvt l=20n nfin=8 ; lvt, for low leakage at 125 C
Nptie_n vcn wakeb mid vdd pmos_lvt l=20n nfin=8

* short vcp to vcn in the wake pulse
* Near mid-supply the ties have little overdrive, most of all at ss, and left
* vcp and vcn 30 mV apart after the 12 ns pulse. A gate driven from the rails
* closes the gap.
Nshort_n vcp wake vcn vss nmos_slvt l=20n nfin=16
Nshort_p vcp wakeb vcn vdd pmos_slvt l=20n nfin=16

* decode the wake pulse
Npnand_eq wakeb eq vdd vdd pmos_lvt l=20n nfin=1
Npnand_en wakeb en vdd vdd pmos_lvt l=20n nfin=1
Nnnand_eq wakeb eq stack vss nmos_lvt l=20n nfin=1
Nnnand_en stack en vss vss nmos_lvt l=20n nfin=1
Npwake wake wakeb vdd vdd pmos_lvt l=20n nfin=1
Nnwake wake wakeb vss vss nmos_lvt l=20n nfin=1

* pull hard to mid-supply in the wake pulse
Ntop top wakeb vdd vdd pmos_lvt l=20n nfin=8
Rtop top mid {1k*rscale}
Rbottom mid bottom {1k*rscale}
Nbottom bottom wake vss vss nmos_lvt l=20n nfin=8

Cwmiller miller vss {cwire}
Cwmid mid vss {cwire}
Cwwakeb wakeb vss {cwire}
Cwstack stack vss {cwire}
Cwwake wake vss {cwire}
Cwtop top vss {cwire}
Cwbottom bottom vss {cwire}
.ends
