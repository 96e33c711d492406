* Recolo analog top
.subckt recolo ref clk_p clk_n b0 b1 b2 b3 b4 b5 m5 m6 pump_en preset ring_en div_rst
+ dcc_en dcc_eq bias_en fb ref_buf hi lo vdd vss

* reference and phase detector
Xrefbuf ref ref_buf vdd vss refbuf
Xpfd ref_buf fb up upb dn dnb vdd vss pfd

* pump, filter and bias
Xpump up upb dn dnb m5 m6 pump_en preset vmid ibn vctrl vdd vss pump
Xlpf vctrl vss lpf
Xbias bias_en ibn ibd vlo vmid vhi vdd vss bias
Xwindow vctrl vlo vhi ref_buf bias_en hi lo vdd vss window

* oscillator and dividers
Xring vctrl b0 b1 b2 b3 b4 b5 ring_en ring_out vdd vss ring
Xprescaler ring_out div_rst prescaled vdd vss prescaler
Xcounter prescaled m5 m6 div_rst fb vdd vss counter

* duty corrector
Xdcc_input ring_out vcon dcc_en pulse vdd vss dcc_input
Xdcc_chain pulse chain_p chain_n vdd vss dcc_chain
Xoutbuf chain_p chain_n clk_p clk_n vdd vss outbuf
Xdcc_pump clk_p clk_n dcc_en ibd vcp vcn vdd vss dcc_pump
Xdcc_filter vcp vcn dcc_eq dcc_en vdd vss dcc_filter
Xdcc_ota vcp vcn dcc_en vcon vdd vss dcc_ota

* wire loads
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_ibn ibn vss {cwire}
Cw_ibd ibd vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_vlo vlo vss {cwire}
Cw_vhi vhi vss {cwire}
Cw_ring_out ring_out vss {cwire}
Cw_prescaled prescaled vss {cwire}
Cw_vcon vcon vss {cwire}
Cw_pulse pulse vss {cwire}
Cw_chain_p chain_p vss {cwire}
Cw_chain_n chain_n vss {cwire}
Cw_vcp vcp vss {cwire}
Cw_vcn vcn vss {cwire}
.ends
