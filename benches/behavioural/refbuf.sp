* Reference buffer, behavioural
.subckt refbuf in out vdd vss
Bout raw vss V = v(vdd)/2*(1 + tanh(40*(v(in) - v(vdd)/2)))
Rout raw out 1k
Cout out vss 5f
.ends
