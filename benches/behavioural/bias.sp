* bias, behavioural
.subckt bias vdd vss en t0 t1 t2 boost w0 w1 w2 itotal ireg icmp irest vlo vhi
Btotal vdd itotal i = {beh_itotal} * (1 + u(v(boost, vss) - {vdd/2}))
Ireg vdd ireg 10u
Icmp vdd icmp 2u
Rcmp icmp vss 10k
Irest vdd irest 3.5u
Vlo vlo vss {beh_vmid_dac - 0.024}
Vhi vhi vss {beh_vmid_dac + 0.024}
.ends bias
