* Charge pump, behavioural
.subckt pump up upb dn dnb m5 m6 en preset vmid ibn vctrl vdd vss
Rdiode vdd ibn 15k
Bout vss vctrl I = 20e-6*(4 + v(m5)/{vdd} + 2*v(m6)/{vdd})*v(en)/{vdd}*(v(up) - v(dn))/{vdd}
Bpreset vctrl vmid I = (v(vctrl) - v(vmid))/500*v(preset)/{vdd}
.ends
