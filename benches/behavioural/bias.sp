* bias, behavioural
.subckt bias vdd vss en t0 t1 t2 boost itotal ireg icmp vlo vhi
Btotal vdd itotal i = {beh_itotal} * (1 + u(v(boost, vss) - {vdd/2}))
Ireg vdd ireg 10u
Icmp vdd icmp 2u
Rcmp icmp vss 10k
Vlo vlo vss {beh_vmid_dac - 0.024}
Vhi vhi vss {beh_vmid_dac + 0.024}
.ends bias
