* Loop filter
.subckt lpf vctrl vss
R1 vctrl mid {2.55k*rscale}  ; at 2.65k the greatest bandwidth was 25.10 MHz (tt, -40 C, N = 16), 6.13 MHz the least (ss)
C1 mid vss {37p*cscale}  ; R1*C1 as first planned, zero well below the crossover
C2 vctrl vss {1.36p*cscale}  ; C1/C2 = 27, for 59 degrees or more over the gain spread
Cwmid mid vss {cwire}
.ends
