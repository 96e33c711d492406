* Duty corrector pump, behavioural
* A high ckp charges vcp and discharges vcn, and ckn does the opposite.
.subckt dcc_pump ckp ckn en ibd vcp vcn vdd vss
Rdiode vdd ibd 15k
Bp vss vcp I = 10e-6*v(en)/{vdd}*(v(ckp) - v(ckn))/{vdd}
Bn vss vcn I = 10e-6*v(en)/{vdd}*(v(ckn) - v(ckp))/{vdd}
Bcm vss vcp I = 1e-4*(v(vdd)/2 - (v(vcp) + v(vcn))/2)
Bcm2 vss vcn I = 1e-4*(v(vdd)/2 - (v(vcp) + v(vcn))/2)
.ends
