* Ring oscillator, behavioural
* Only the deviation from ring_nominal is integrated, so that the phase node stays
* small and keeps its precision over thousands of cycles. The figures default to
* the plan's and are fitted by the bench.
.param ring_nominal=6e9 ring_f0=4.0e9 ring_step=0.0065 ring_gain=3.0e9 ring_v0=0.315
.subckt ring vctrl b0 b1 b2 b3 b4 b5 en out vdd vss
Bcode code vss V = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5))/{vdd}
Bfreq vss deviation I = (ring_f0*exp(ring_step*v(code)) + ring_gain*(v(vctrl) - ring_v0) - ring_nominal)*(v(en) > {vdd/2} ? 1 : 0)
Cphase deviation vss 1
Rphase deviation vss 1e9
Bout raw vss V = v(vdd)/2*(1 + tanh(4*sin(6.283185307*(ring_nominal*time + v(deviation)))))*(v(en) > {vdd/2} ? 1 : 0)
Rout raw out 100
Cout out vss 10f
.ends
