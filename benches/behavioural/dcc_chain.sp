* Duty corrector chains, behavioural
.subckt dcc_chain in outp outn vdd vss
Bp rawp vss V = v(in)
Bn rawn vss V = v(vdd) - v(in)
Rp rawp outp 100
Rn rawn outn 100
Cp outp vss 5f
Cn outn vss 5f
.ends
