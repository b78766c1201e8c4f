* outbuf testbench
.include header.spice
.include cells.spice

.param freq=4g vring=0.45 ten=100n tstop=6n
.options method=trap rshunt=1e10

* supplies
Vvdd vdd 0 {vdd}
Vvreg vreg 0 {vring}

* ring-like differential input, 0 to vreg with 30 % slopes
Vsp sp 0 PULSE(0 {vring} 0 {0.3/freq} {0.3/freq} {0.2/freq} {1/freq})
Vsn sn 0 PULSE({vring} 0 0 {0.3/freq} {0.3/freq} {0.2/freq} {1/freq})
Rsp sp in_p 200
Rsn sn in_n 200

* enable, falls at ten
Ven sen 0 PWL(0 {vdd} {ten} {vdd} {ten+30p} 0)
Ren sen en 200

Xdut vdd 0 vreg in_p in_n en clk_p clk_n outbuf
Cp clk_p 0 10f
Cn clk_n 0 10f

.tran 1p {tstop} 0 2p uic
.control
set filetype=ascii
run
write outbuf.raw v(in_p) v(in_n) v(clk_p) v(clk_n) i(vvdd)
.endc
.end
