* Duty corrector input stage, behavioural
* vcon moves the slicing level of the input, so a higher vcon lengthens the high time.
.subckt dcc_input in vcon en out vdd vss
Bout raw vss V = v(en)*(1 + tanh(40*(v(in) - v(vdd) + v(vcon))))/2
Rout raw out 100
Cout out vss 5f
.ends
