* outbuf, behavioural
.subckt outbuf vdd vss vreg in_p in_n en clk_p clk_n
Bp clk_p vss v = 0.5*{vdd}*(1 + tanh(20*v(in_p,in_n)))
Bn clk_n vss v = 0.5*{vdd}*(1 - tanh(20*v(in_p,in_n)))
.ends outbuf
