* Loop filter, test case with no C2
.subckt lpf vctrl vss
R1 vctrl mid {2.65k*rscale}
C1 mid vss {37p*cscale}
.ends
