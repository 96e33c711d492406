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

* wires between the leaves
Cwibd ibd vss {cwire}
Cwvcp vcp vss {cwire}
Cwvcn vcn vss {cwire}
Cwvcon vcon vss {cwire}
Cwpulse pulse vss {cwire}
Cwchain_p chain_p vss {cwire}
Cwchain_n chain_n vss {cwire}
.ends
