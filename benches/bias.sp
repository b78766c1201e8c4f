* Bias currents, references, supply rejection and start-up
.include header.spice
.include cells.spice

.param vdd_low=0.665 vdd_high=0.70

* enable and codes
ven_drive en_drive 0 pwl(0 0 2n 0 2.03n {vdd})
ren en_drive en 200
vhigh logic_high 0 {vdd}
vlow logic_low 0 0
vdd vdd 0 {vdd}
vdd_low vdd_low 0 {vdd_low}
vdd_high vdd_high 0 {vdd_high}
vdd_comply vdd_comply 0 {vdd_high}
ven_low en_low 0 {vdd_low}
ven_high en_high 0 {vdd_high}

* One copy a trim code, each output into a consumer diode
xbias0 vdd 0 en logic_low logic_low logic_low itotal0 ireg0 icmp0 vlo0 vhi0 bias
vmeas0 itotal0 dt0 0
nload0 dt0 dt0 0 0 nmos_lvt nfin=2 l=20n
vmreg0 ireg0 dr0 0
nlreg0 dr0 dr0 0 0 nmos_lvt nfin=2 l=20n
vmcmp0 icmp0 dc0 0
nlcmp0 dc0 dc0 0 0 nmos_lvt nfin=2 l=20n
xbias1 vdd 0 en logic_high logic_low logic_low itotal1 ireg1 icmp1 vlo1 vhi1 bias
vmeas1 itotal1 dt1 0
nload1 dt1 dt1 0 0 nmos_lvt nfin=2 l=20n
vmreg1 ireg1 dr1 0
nlreg1 dr1 dr1 0 0 nmos_lvt nfin=2 l=20n
vmcmp1 icmp1 dc1 0
nlcmp1 dc1 dc1 0 0 nmos_lvt nfin=2 l=20n
xbias2 vdd 0 en logic_low logic_high logic_low itotal2 ireg2 icmp2 vlo2 vhi2 bias
vmeas2 itotal2 dt2 0
nload2 dt2 dt2 0 0 nmos_lvt nfin=2 l=20n
vmreg2 ireg2 dr2 0
nlreg2 dr2 dr2 0 0 nmos_lvt nfin=2 l=20n
vmcmp2 icmp2 dc2 0
nlcmp2 dc2 dc2 0 0 nmos_lvt nfin=2 l=20n
xbias3 vdd 0 en logic_high logic_high logic_low itotal3 ireg3 icmp3 vlo3 vhi3 bias
vmeas3 itotal3 dt3 0
nload3 dt3 dt3 0 0 nmos_lvt nfin=2 l=20n
vmreg3 ireg3 dr3 0
nlreg3 dr3 dr3 0 0 nmos_lvt nfin=2 l=20n
vmcmp3 icmp3 dc3 0
nlcmp3 dc3 dc3 0 0 nmos_lvt nfin=2 l=20n
xbias4 vdd 0 en logic_low logic_low logic_high itotal4 ireg4 icmp4 vlo4 vhi4 bias
vmeas4 itotal4 dt4 0
nload4 dt4 dt4 0 0 nmos_lvt nfin=2 l=20n
vmreg4 ireg4 dr4 0
nlreg4 dr4 dr4 0 0 nmos_lvt nfin=2 l=20n
vmcmp4 icmp4 dc4 0
nlcmp4 dc4 dc4 0 0 nmos_lvt nfin=2 l=20n
xbias5 vdd 0 en logic_high logic_low logic_high itotal5 ireg5 icmp5 vlo5 vhi5 bias
vmeas5 itotal5 dt5 0
nload5 dt5 dt5 0 0 nmos_lvt nfin=2 l=20n
vmreg5 ireg5 dr5 0
nlreg5 dr5 dr5 0 0 nmos_lvt nfin=2 l=20n
vmcmp5 icmp5 dc5 0
nlcmp5 dc5 dc5 0 0 nmos_lvt nfin=2 l=20n
xbias6 vdd 0 en logic_low logic_high logic_high itotal6 ireg6 icmp6 vlo6 vhi6 bias
vmeas6 itotal6 dt6 0
nload6 dt6 dt6 0 0 nmos_lvt nfin=2 l=20n
vmreg6 ireg6 dr6 0
nlreg6 dr6 dr6 0 0 nmos_lvt nfin=2 l=20n
vmcmp6 icmp6 dc6 0
nlcmp6 dc6 dc6 0 0 nmos_lvt nfin=2 l=20n
xbias7 vdd 0 en logic_high logic_high logic_high itotal7 ireg7 icmp7 vlo7 vhi7 bias
vmeas7 itotal7 dt7 0
nload7 dt7 dt7 0 0 nmos_lvt nfin=2 l=20n
vmreg7 ireg7 dr7 0
nlreg7 dr7 dr7 0 0 nmos_lvt nfin=2 l=20n
vmcmp7 icmp7 dc7 0
nlcmp7 dc7 dc7 0 0 nmos_lvt nfin=2 l=20n

* References at both ends of the supply range
xsupply_low vdd_low 0 en_low logic_low logic_low logic_high it_low ir_low ic_low vlo_low vhi_low bias
nl_low it_low it_low 0 0 nmos_lvt nfin=2 l=20n
nr_low ir_low ir_low 0 0 nmos_lvt nfin=2 l=20n
nc_low ic_low ic_low 0 0 nmos_lvt nfin=2 l=20n
xsupply_high vdd_high 0 en_high logic_low logic_low logic_high it_high ir_high ic_high vlo_high vhi_high bias
nl_high it_high it_high 0 0 nmos_lvt nfin=2 l=20n
nr_high ir_high ir_high 0 0 nmos_lvt nfin=2 l=20n
nc_high ic_high ic_high 0 0 nmos_lvt nfin=2 l=20n

* Output held by a source for the compliance sweep
xcomply vdd_comply 0 en_high logic_low logic_low logic_high it_comply ir_comply ic_comply vlo_comply vhi_comply bias
vcomply it_comply 0 0.4
nr_comply ir_comply ir_comply 0 0 nmos_lvt nfin=2 l=20n
nc_comply ic_comply ic_comply 0 0 nmos_lvt nfin=2 l=20n

* At ff_cold the zero-current state leaves nodes with no dc path in the first
* operating point, so every node gets 10 GOhm to ground.
.options method=trap rshunt=1e10
.control
tran 5p 60n
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt i(vmeas4)
meas tran itotal0 find i(vmeas0) at=58n
meas tran itotal1 find i(vmeas1) at=58n
meas tran itotal2 find i(vmeas2) at=58n
meas tran itotal3 find i(vmeas3) at=58n
meas tran itotal4 find i(vmeas4) at=58n
meas tran itotal5 find i(vmeas5) at=58n
meas tran itotal6 find i(vmeas6) at=58n
meas tran itotal7 find i(vmeas7) at=58n
meas tran ireg find i(vmreg4) at=58n
meas tran icmp find i(vmcmp4) at=58n
meas tran vlo find v(vlo4) at=58n
meas tran vhi find v(vhi4) at=58n
meas tran vlo_low find v(vlo_low) at=58n
meas tran vhi_low find v(vhi_low) at=58n
meas tran vlo_high find v(vlo_high) at=58n
meas tran vhi_high find v(vhi_high) at=58n
meas tran supply avg i(vdd_high) from=50n to=58n
dc vcomply 0.15 0.6 0.01
wrdata bias_comply.txt i(vcomply)
.endc
.end
