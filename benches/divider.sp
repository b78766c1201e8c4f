* divider testbench
.include header.spice
.include cells.spice

.param freq=4g vring=0.45 b0=0 b1=0 b2=0 b3=0 b4=1 trel=1.013n tstop=14n
.options method=trap rshunt=1e10

* supplies
Vvdd vdd 0 {vdd}
Vvreg vreg 0 {vring}

* ring-like differential input, 0 to vreg with 30 % slopes
Vsp sp 0 PULSE(0 {vring} 0 {0.3/freq} {0.3/freq} {0.2/freq} {1/freq})
Vsn sn 0 PULSE({vring} 0 0 {0.3/freq} {0.3/freq} {0.2/freq} {1/freq})
Rsp sp in_p 200
Rsn sn in_n 200

* division ratio and reset
Vb0 s0 0 {b0*vdd}
Vb1 s1 0 {b1*vdd}
Vb2 s2 0 {b2*vdd}
Vb3 s3 0 {b3*vdd}
Vb4 s4 0 {b4*vdd}
Rb0 s0 n0 200
Rb1 s1 n1 200
Rb2 s2 n2 200
Rb3 s3 n3 200
Rb4 s4 n4 200
Vrst srst 0 PWL(0 {vdd} {trel} {vdd} {trel+30p} 0)
Rrst srst rst 200

Xdut vdd 0 vreg in_p in_n n0 n1 n2 n3 n4 rst div div_clk divider
Cdiv div 0 1f
Cdiv_clk div_clk 0 {2f + cwire}

.tran 1p {tstop} 0 2p uic
.control
set filetype=ascii
run
write divider.raw v(in_p) v(in_n) v(div) v(div_clk) v(rst) i(vvdd) i(vsp) i(vsn)
.endc
.end
