* Phase-frequency detector, behavioural
.subckt pfd ref fb up upb dn dnb vdd vss
Ain [ref fb] [dref dfb] to_digital
Aone one high
Aup one dref null dreset dup dupb flop
Adn one dfb null dreset ddn ddnb flop
Areset [dup ddn] dreset both
Aout [dup dupb ddn ddnb] [up upb dn dnb] to_analog
.model to_digital adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=1e-13 fall_delay=1e-13)
.model high d_pullup(load=1e-15)
.model flop d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12)
.model both d_and(rise_delay=35e-12 fall_delay=5e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=8e-12 t_fall=8e-12)
.ends
