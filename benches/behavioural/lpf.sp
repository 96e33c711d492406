* Loop filter, plan values
.subckt lpf vctrl vss
R1 vctrl zero {3k*rscale}
C1 zero vss {33p*cscale}
C2 vctrl vss {1.2p*cscale}
.ends
