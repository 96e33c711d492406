* Clock output buffer
.subckt outbuf inp inn outp outn vdd vss

* drive the predrivers
* The pump senses the difference of the two duties, so a rise and fall delay
* difference common to both halves is a duty error it cannot see. The P/N
* ratios of both stages are set together so that it stays near 0.1% and the
* pins cross near vdd/2 at every corner. Check both with a corner run before
* changing either.
XMppre_p pre_p inp vdd vdd sg13_lv_pmos w=4.36u l=0.13u ng=2 ; sets the two delays of a half equal
XMnpre_p pre_p inp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; wide for its threshold mismatch, the largest unseen error
XMppre_n pre_n inn vdd vdd sg13_lv_pmos w=4.36u l=0.13u ng=2
XMnpre_n pre_n inn vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* hold the predrivers in antiphase
XMpblend1 pre_n pre_p vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ; 0.6 of a predriver, to share the predrivers' mismatch between the halves
XMnblend1 pre_n pre_p vss vss sg13_lv_nmos w=1.2u l=0.13u
XMpblend2 pre_p pre_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMnblend2 pre_p pre_n vss vss sg13_lv_nmos w=1.2u l=0.13u

* drive clk_p and clk_n
XMpout_p outp pre_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ; about 28 ps edges into 20 fF and the pump's gates
XMnout_p outp pre_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMpout_n outn pre_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XMnout_n outn pre_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2

.ends
