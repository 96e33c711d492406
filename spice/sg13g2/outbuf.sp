* Clock output buffer
.subckt outbuf inp inn outp outn vdd vss

* drive the predrivers
XMppre_p pre_p inp vdd vdd sg13_lv_pmos w=2u l=0.13u
XMnpre_p pre_p inp vss vss sg13_lv_nmos w=1u l=0.13u
XMppre_n pre_n inn vdd vdd sg13_lv_pmos w=2u l=0.13u
XMnpre_n pre_n inn vss vss sg13_lv_nmos w=1u l=0.13u

* hold the predrivers in antiphase
XMpblend1 pre_n pre_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMnblend1 pre_n pre_p vss vss sg13_lv_nmos w=0.3u l=0.13u
XMpblend2 pre_p pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMnblend2 pre_p pre_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* drive clk_p and clk_n
XMpout_p outp pre_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XMnout_p outp pre_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMpout_n outn pre_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XMnout_n outn pre_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2

Cwpre_p pre_p vss {cwire}
Cwpre_n pre_n vss {cwire}
.ends
