* Duty corrector filter, behavioural
.subckt dcc_filter vcp vcn eq en vdd vss
Cp vcp vss 200f
Cn vcn vss 200f
Cm vcp vcn 400f
Rp vcp vss 1e9
Rn vcn vss 1e9
Beq vcp vcn I = (v(vcp) - v(vcn))/1k*v(eq)/{vdd}*v(en)/{vdd}
.ends
