* Oscillator and dividers, behavioural, fitted at the corner
* The ring's frequency is linear in vctrl about the lock point, and fb is the
* ring's phase over N, so its edges carry no divider jitter. osc_out = 0 keeps out
* low, for runs that leave the corrector idle.
.param osc_nominal=6e9 osc_f0=6e9 osc_gain=3e9 osc_v0=0.315 osc_n=24 osc_offset=0 osc_out=1
.subckt osc_div vctrl en out fb vdd vss
Bfreq vss deviation I = (osc_f0 + osc_gain*(v(vctrl) - osc_v0) - osc_nominal)*(v(en) > {vdd/2} ? 1 : 0)
Cphase deviation vss 1
Rphase deviation vss 1e9
Bout raw vss V = osc_out*v(vdd)/2*(1 + tanh(4*sin(6.283185307*(osc_nominal*time + v(deviation)))))
Rout raw out 100
Cout out vss 10f
Bfb fbraw vss V = v(vdd)/2*(1 + tanh(150*sin(6.283185307*((osc_nominal*time + v(deviation))/osc_n + osc_offset))))
Rfb fbraw fb 100
Cfb fb vss 10f
.ends
