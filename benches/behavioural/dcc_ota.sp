* Duty corrector amplifier, behavioural
.subckt dcc_ota vcp vcn en vcon vdd vss
Bout raw vss V = v(vdd)/2 - 0.1*tanh(10*(v(vcp) - v(vcn)))
Rout raw vcon 10k
Cout vcon vss 20f
.ends
