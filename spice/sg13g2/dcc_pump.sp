* Duty corrector charge pump
.subckt dcc_pump ckp ckn en ibd vcp vcn vdd vss

* mirror the unit current
XMdiode ibd ibd vdd vdd sg13_lv_pmos w=1u l=0.5u
XMsource source ibd vdd vdd sg13_lv_pmos w=0.75u l=0.5u ; 3.75 uA, for a crossover of 2.5e7 to 9.5e8 rad/s over the path gain's spread

* hold the mirror off while disabled
* The bias sink's off-current would otherwise leave a few nA in the diode and
* three quarters of that in the source, which has nowhere to go but vcp or vcn.
XMpark ibd en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* sink the same through the common-mode pair
* The sink gates are vcp and vcn, so the sink grows with their mean and holds
* it where it matches the source, near 0.44 V. The difference vcp - vcn leaves
* the sum of the two currents alone to first order.
XMsense_p sink vcp foot vss sg13_lv_nmos w=0.76u l=2u ; the density of 2u/1u at 10 uA keeps the common mode; long, so a seed's balance stays above 0.3 vdd at ff
XMsense_n sink vcn foot vss sg13_lv_nmos w=0.76u l=2u
XMfoot foot en vss vss sg13_lv_nmos w=2u l=0.13u ; stops the sink while en is low

* steer source and sink between vcp and vcn
* ckp high sends the source to vcp and the sink to vcn, and ckn high the
* reverse, so the current always has a path and a source-to-sink mismatch
* leaves vcp - vcn alone.
* Source and sink swing by vcp - vcn at every edge, and the charge of their
* capacitance acts as a conductance across the filter that turns the
* amplifier's input offset into a duty error, so the switches are small.
* A threshold mismatch between the two switches of a side moves source or sink
* by that much at every edge, and its charge is a fixed differential current:
* with 0.13 um switches, seed 4 at ss read 51.5/48.8% at clk_p/clk_n. At 0.5 um
* the threshold spread halves, and the longer channels load source and sink more.
* Drops at tt with vcp = vcn = 0.41 V, the common mode, from a DC operating point:
XMsource_p vcp ckn source vdd sg13_lv_pmos w=0.5u l=0.5u ; 0.34 V from source to vcp (0.26 V at 0.13 um)
XMsource_n vcn ckp source vdd sg13_lv_pmos w=0.5u l=0.5u
XMsink_p vcp ckn sink vss sg13_lv_nmos w=0.3u l=0.5u ; 42 mV (32 at 0.13 um); 10 mV threshold sigma, against 20
XMsink_n vcn ckp sink vss sg13_lv_nmos w=0.3u l=0.5u

.ends
