* Duty corrector bias
.subckt dcc_bias en ibd vdd vss

* sink the unit current through a resistor
* The pump's diode on ibd sits about 0.6 V below vdd, so 5 uA needs some
* 110 kohm. A resistor sink needs no reference branch of its own and follows
* the rppd corners like every other time constant of the loop.
XNstop ibd en set vss sg13_lv_nmos w=2u l=0.13u ; wide, for under 10 mV of drop
XRset_1 set set_1 vss rppd w=0.5u l=50u b=0
XRset_2 set_1 set_2 vss rppd w=0.5u l=50u b=0
XRset_3 set_2 set_3 vss rppd w=0.5u l=50u b=0
XRset_4 set_3 vss vss rppd w=0.5u l=50u b=0
.ends
