* Loop filter
.subckt lpf vctrl vss
R1 vctrl mid {2.65k*rscale}  ; sets a 7 MHz crossover with the ring's 3.4 GHz/V at 6 GHz
C1 mid vss {37p*cscale}  ; R1*C1 as first planned, zero well below the crossover
C2 vctrl vss {1.36p*cscale}  ; C1/C2 = 27, for 59 degrees or more over the gain spread
Cwmid mid vss {cwire}
.ends
