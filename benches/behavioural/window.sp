* Window comparator, behavioural and unclocked
.subckt window vctrl vlo vhi clk en hi lo vdd vss
Bhi hi vss V = v(en)*(1 + tanh(200*(v(vctrl) - v(vhi))))/2
Blo lo vss V = v(en)*(1 + tanh(200*(v(vlo) - v(vctrl))))/2
.ends
