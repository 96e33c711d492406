* Bias, behavioural
.subckt bias en ibn ibd vlo vmid vhi vdd vss
Blo vlo vss V = 0.30*v(vdd)
Bmid vmid vss V = 0.45*v(vdd)
Bhi vhi vss V = 0.60*v(vdd)
Iibn ibn vss 20u
Iibd ibd vss 20u
.ends
