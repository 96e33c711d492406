* Duty corrector on IHP SG13G2
.subckt dcc_top in clk_p clk_n en eq vdd vss

* bias and control loop
Xdcc_bias en ibd vdd vss dcc_bias
Xdcc_pump clk_p clk_n en ibd vcp vcn vdd vss dcc_pump
Xdcc_filter vcp vcn eq en vdd vss dcc_filter
Xdcc_ota vcp vcn en vcon vdd vss dcc_ota

* clock path
Xdcc_input in vcon en pulse vdd vss dcc_input
Xdcc_chain pulse chain_p chain_n vdd vss dcc_chain
Xoutbuf chain_p chain_n clk_p clk_n vdd vss outbuf

* straps between the leaves, twice their drawn capacitance (dcc_top_straps.sp)
Cwibd ibd vss {strap_ibd}
Cwvcp vcp vss {strap_vcp}
Cwvcn vcn vss {strap_vcn}
Cwvcon vcon vss {strap_vcon}
Cwpulse pulse vss {strap_pulse}
Cwchain_p chain_p vss {strap_chain_p}
Cwchain_n chain_n vss {strap_chain_n}
Cwclk_p clk_p vss {strap_clk_p}
Cwclk_n clk_n vss {strap_clk_n}
Cwin in vss {strap_in}
Cwen en vss {strap_en}
Cweq eq vss {strap_eq}
.ends
