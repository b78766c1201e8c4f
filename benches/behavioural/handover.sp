* handover, behavioural
* XOR of up and dn charges a leaky integrator; a tanh steering law splits itotal.
.subckt handover vdd vss up dn itotal iss ipfd pe_large
Vsense itotal vss 0
Bxor vss integ i = {beh_ixor}*abs(u(v(up)-0.35) - u(v(dn)-0.35))
Cinteg integ vss 40p
Rinteg integ vss 1k
Bshare share vss v = 0.5*(1 + tanh((v(integ)-{beh_vmid})/{beh_vspread}))
Rshare share vss 1meg
Biss iss vss i = i(Vsense)*(1-v(share))
Bipfd ipfd vss i = i(Vsense)*v(share)
Bflag pe_large vss v = {vdd}*u(v(integ)-{beh_vmid})
.ends handover
