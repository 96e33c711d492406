* Clock output buffer
.subckt outbuf inp inn outp outn vdd vss

* drive the predrivers
Nppre_p pre_p inp vdd vdd pmos_slvt l=20n nfin=7
Nnpre_p pre_p inp vss vss nmos_slvt l=20n nfin=6
Nppre_n pre_n inn vdd vdd pmos_slvt l=20n nfin=7
Nnpre_n pre_n inn vss vss nmos_slvt l=20n nfin=6

* hold the predrivers in antiphase
Npblend1 pre_n pre_p vdd vdd pmos_slvt l=20n nfin=1
Nnblend1 pre_n pre_p vss vss nmos_slvt l=20n nfin=1
Npblend2 pre_p pre_n vdd vdd pmos_slvt l=20n nfin=1
Nnblend2 pre_p pre_n vss vss nmos_slvt l=20n nfin=1

* drive clk_p and clk_n into 20 fF
* The duty pump senses where clk_p and clk_n cross, so a rise and fall
* mismatch here is a duty error that the loop cannot see. The P/N ratios of
* both stages are set together so that the crossing sits at vdd/2 at all three
* corners. Check both with a corner run before changing either.
Npout_p outp pre_p vdd vdd pmos_slvt l=20n nfin=36
Nnout_p outp pre_p vss vss nmos_slvt l=20n nfin=30
Npout_n outn pre_n vdd vdd pmos_slvt l=20n nfin=36
Nnout_n outn pre_n vss vss nmos_slvt l=20n nfin=30

Cwpre_p pre_p vss {cwire}
Cwpre_n pre_n vss {cwire}
.ends
