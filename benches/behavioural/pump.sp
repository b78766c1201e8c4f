* pump, behavioural
* Current follows the steered current ipfd, sensed as the bench's ideal sink, times N/16.
.subckt pump vdd vss up dn ipfd n0 n1 n2 n3 n4 irest coarse force_up force_dn hold vctrl c1
Rrest irest vss 10k
Vsense vdd ipfd 0
Bpump vss vctrl i = i(Vsense)*{beh_n}/16*(1-u(v(hold)-0.35))*(u(v(up)-0.35) - u(v(dn)-0.35))
Bforce vss c1 i = {beh_iforce}*(u(v(force_up)-0.35) - u(v(force_dn)-0.35))
.ends pump
