* Output buffer, behavioural
.subckt outbuf inp inn outp outn vdd vss
Bp rawp vss V = v(vdd)*(1 + tanh(40*(v(inp) - v(vdd)/2)))/2
Bn rawn vss V = v(vdd)*(1 + tanh(40*(v(inn) - v(vdd)/2)))/2
Rp rawp outp 100
Rn rawn outn 100
.ends
