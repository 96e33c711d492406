* Duty corrector amplifier
.subckt dcc_ota vcp vcn en vcon vdd vss

* compare with the NMOS half
* This is the simplified complementary OTA of "1~99% Input Duty 50% Output
* Duty Cycle Corrector", Section II.C and Fig. 6(c). Each half is a pair
* without a tail source, so the input range is rail to rail and vcon is the
* only high-impedance node.
Nin_np pdiode vcp foot vss nmos_lvt l=20n nfin=1
Nin_nn vcon vcn foot vss nmos_lvt l=20n nfin=1
Nload_pd pdiode pdiode vdd vdd pmos_lvt l=20n nfin=1
Nload_pm vcon pdiode vdd vdd pmos_lvt l=20n nfin=1

* compare with the PMOS half
Nin_pp ndiode vcp vdd vdd pmos_lvt l=20n nfin=1
Nin_pn vcon vcn vdd vdd pmos_lvt l=20n nfin=1
Nload_nd ndiode ndiode foot vss nmos_lvt l=20n nfin=1
Nload_nm vcon ndiode foot vss nmos_lvt l=20n nfin=1

* set the single pole
* Cout also absorbs the kick from the pull-up gate of the input stage, which
* puts about 100 mV of clock ripple on vcon without it.
Cout vcon vss {30f*cscale}

* park vcon at vdd while disabled
* The footer stops every current and vcon rises to vdd, which also turns off
* the pull-up of the input stage.
Nfoot foot en vss vss nmos_lvt l=20n nfin=4
Npark vcon en vdd vdd pmos_lvt l=20n nfin=1

Cwpdiode pdiode vss {cwire}
Cwndiode ndiode vss {cwire}
Cwfoot foot vss {cwire}
.ends
