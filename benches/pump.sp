* pump testbench: up and dn current against vctrl
.include header.spice
.include cells.spice
.param up_on=0 dn_on=0 hold_on=0 force_up_on=0 force_dn_on=0 coarse_on=0
.param b0=0 b1=0 b2=0 b3=0 b4=1
.param ipfd_set=45u irest_set=3.7u
.param pulse_delay=0.2n edge=30p width=1n vlock=0.35
.option method=trap

Vdd vdd 0 {vdd}
Vss vss 0 0

* control inputs through 1 kOhm
Vup up_src 0 dc {up_on*vdd} pulse(0 {vdd} {pulse_delay} {edge} {edge} {width} 4n)
Rup up_src up 1k
Vdn dn_src 0 dc {dn_on*vdd} pulse(0 {vdd} {pulse_delay} {edge} {edge} {width} 4n)
Rdn dn_src dn 1k
Vhold hold_src 0 {hold_on*vdd}
Rhold hold_src hold 1k
Vfup fup_src 0 {force_up_on*vdd}
Rfup fup_src force_up 1k
Vfdn fdn_src 0 {force_dn_on*vdd}
Rfdn fdn_src force_dn 1k
Vcoarse coarse_src 0 {coarse_on*vdd}
Rcoarse coarse_src coarse 1k
Vn0 n0 0 {b0*vdd}
Vn1 n1 0 {b1*vdd}
Vn2 n2 0 {b2*vdd}
Vn3 n3 0 {b3*vdd}
Vn4 n4 0 {b4*vdd}

* steered current from the handover, restore current from the bias, and the filter nodes
Iipfd ipfd 0 {ipfd_set}
Iirest 0 irest {irest_set}
Vctrl vctrl 0 {vlock}
Vc1 c1 0 {vlock}

Xpump vdd vss up dn ipfd n0 n1 n2 n3 n4 irest coarse force_up force_dn hold vctrl c1 pump

.control
dc Vctrl 0.1 0.6 0.01
set wr_singlescale
set wr_vecnames
wrdata pump.txt i(vctrl) i(vc1) i(vdd) v(ipfd)
tran 2p 1n
wrdata pump_edge.txt i(vup) i(vdn)
.endc
.end
