* Loop filter, test case
.subckt lpf vctrl vss
R1 vctrl mid {2.65k*rscale}  ; note
C1 mid vss {37p*cscale}
C2 vctrl vss {1.36p*cscale}
Cwmid mid vss {cwire}
.ends
