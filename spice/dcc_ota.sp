* Duty corrector amplifier
.subckt dcc_ota vcp vcn en vcon vdd vss

* compare with the NMOS half
* This is the simplified complementary OTA of "1~99% Input Duty 50% Output
* Duty Cycle Corrector", Section II.C and Fig. 6(c). Each half is a pair
* without a tail source, so the input range is rail to rail and vcon is the
* only high-impedance node.
* The pump's steered nodes carry C(vcp - vcn) across at every edge, so the
* filter leaks differentially and the vcp - vcn that the amplifier needs
* shows up as duty error. Every device is four 60 nm instances: the length
* doubles the gain and the four offsets average to half of one.
Nin_np pdiode vcp foot vss nmos_lvt l=60n nfin=1
Nin_np2 pdiode vcp foot vss nmos_lvt l=60n nfin=1
Nin_np3 pdiode vcp foot vss nmos_lvt l=60n nfin=1
Nin_np4 pdiode vcp foot vss nmos_lvt l=60n nfin=1
Nin_nn vcon vcn foot vss nmos_lvt l=60n nfin=1
Nin_nn2 vcon vcn foot vss nmos_lvt l=60n nfin=1
Nin_nn3 vcon vcn foot vss nmos_lvt l=60n nfin=1
Nin_nn4 vcon vcn foot vss nmos_lvt l=60n nfin=1
Nload_pd pdiode pdiode vdd vdd pmos_lvt l=60n nfin=1
Nload_pd2 pdiode pdiode vdd vdd pmos_lvt l=60n nfin=1
Nload_pd3 pdiode pdiode vdd vdd pmos_lvt l=60n nfin=1
Nload_pd4 pdiode pdiode vdd vdd pmos_lvt l=60n nfin=1
Nload_pm vcon pdiode vdd vdd pmos_lvt l=60n nfin=1
Nload_pm2 vcon pdiode vdd vdd pmos_lvt l=60n nfin=1
Nload_pm3 vcon pdiode vdd vdd pmos_lvt l=60n nfin=1
Nload_pm4 vcon pdiode vdd vdd pmos_lvt l=60n nfin=1

* compare with the PMOS half
Nin_pp ndiode vcp vdd vdd pmos_lvt l=60n nfin=1
Nin_pp2 ndiode vcp vdd vdd pmos_lvt l=60n nfin=1
Nin_pp3 ndiode vcp vdd vdd pmos_lvt l=60n nfin=1
Nin_pp4 ndiode vcp vdd vdd pmos_lvt l=60n nfin=1
Nin_pn vcon vcn vdd vdd pmos_lvt l=60n nfin=1
Nin_pn2 vcon vcn vdd vdd pmos_lvt l=60n nfin=1
Nin_pn3 vcon vcn vdd vdd pmos_lvt l=60n nfin=1
Nin_pn4 vcon vcn vdd vdd pmos_lvt l=60n nfin=1
Nload_nd ndiode ndiode foot vss nmos_lvt l=60n nfin=1
Nload_nd2 ndiode ndiode foot vss nmos_lvt l=60n nfin=1
Nload_nd3 ndiode ndiode foot vss nmos_lvt l=60n nfin=1
Nload_nd4 ndiode ndiode foot vss nmos_lvt l=60n nfin=1
Nload_nm vcon ndiode foot vss nmos_lvt l=60n nfin=1
Nload_nm2 vcon ndiode foot vss nmos_lvt l=60n nfin=1
Nload_nm3 vcon ndiode foot vss nmos_lvt l=60n nfin=1
Nload_nm4 vcon ndiode foot vss nmos_lvt l=60n nfin=1

* set the single pole
* Cout also absorbs the kick from the pull-up gate of the input stage, which
* puts about 100 mV of clock ripple on vcon without it. At 60 fF, twice the
* 20 nm pair's 30 fF for twice its gm, the per-cycle loop through that kick
* rang at ff, 4.0 GHz and 75% input with the wire loads doubled: clk_n's
* cycles still spread 136 to 372 ps 3.4 ns after a preset. 90 fF damps it.
Cout vcon vss {90f*cscale} ; 13% cycle spread 3 ns after the same preset

* park vcon at vdd while disabled
* The footer stops every current and vcon rises to vdd, which also turns off
* the pull-up of the input stage.
Nfoot foot en vss vss nmos_lvt l=20n nfin=16
Npark vcon en vdd vdd pmos_lvt l=20n nfin=1

Cwpdiode pdiode vss {cwire}
Cwndiode ndiode vss {cwire}
Cwfoot foot vss {cwire}
.ends
