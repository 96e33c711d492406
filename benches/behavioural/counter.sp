* Divide-by-4, 5 or 6 counter, behavioural
.subckt counter in m5 m6 rst out vdd vss
Ain [in m5 m6 rst] [din d5 d6 drst] to_digital
Ainv drst drst_n invert
Agate [din drst_n] dgated gate
Adiv4 dgated q4 divide4
Adiv5 dgated q5 divide5
Adiv6 dgated q6 divide6
Anor [d5 d6] d4 nor
Asel4 [q4 d4] s4 gate
Asel5 [q5 d5] s5 gate
Asel6 [q6 d6] s6 gate
Aor [s4 s5 s6] dout any
Aout [dout] [out] to_analog
.model to_digital adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=1e-13 fall_delay=1e-13)
.model gate d_and(rise_delay=1e-13 fall_delay=1e-13)
.model nor d_nor(rise_delay=1e-13 fall_delay=1e-13)
.model any d_or(rise_delay=1e-13 fall_delay=1e-13)
.model invert d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model divide4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.model divide5 d_fdiv(div_factor=5 high_cycles=2 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.model divide6 d_fdiv(div_factor=6 high_cycles=3 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15e-12 t_fall=15e-12)
.ends
