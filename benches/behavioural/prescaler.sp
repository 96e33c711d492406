* Divide-by-4 prescaler, behavioural
.subckt prescaler in rst out vdd vss
Ain [in rst] [din drst] to_digital
Agate [din drst_n] dgated gate
Ainv drst drst_n invert
Adiv dgated dout divide
Aout [dout] [out] to_analog
.model to_digital adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=1e-13 fall_delay=1e-13)
.model gate d_and(rise_delay=1e-13 fall_delay=1e-13)
.model invert d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model divide d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=10e-12 fall_delay=10e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
.ends
