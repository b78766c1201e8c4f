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

* One copy a trim code, each output into a consumer diode, then the same codes boosted
xbias0 vdd 0 en logic_low logic_low logic_low logic_low itotal0 ireg0 icmp0 vlo0 vhi0 bias
vmeas0 itotal0 dt0 0
nload0 dt0 dt0 0 0 nmos_lvt nfin=96 l=80n
vmreg0 ireg0 dr0 0
nlreg0 dr0 dr0 0 0 nmos_lvt nfin=2 l=20n
vmcmp0 icmp0 dc0 0
nlcmp0 dc0 dc0 0 0 nmos_lvt nfin=2 l=20n
xbias1 vdd 0 en logic_high logic_low logic_low logic_low itotal1 ireg1 icmp1 vlo1 vhi1 bias
vmeas1 itotal1 dt1 0
nload1 dt1 dt1 0 0 nmos_lvt nfin=96 l=80n
vmreg1 ireg1 dr1 0
nlreg1 dr1 dr1 0 0 nmos_lvt nfin=2 l=20n
vmcmp1 icmp1 dc1 0
nlcmp1 dc1 dc1 0 0 nmos_lvt nfin=2 l=20n
xbias2 vdd 0 en logic_low logic_high logic_low logic_low itotal2 ireg2 icmp2 vlo2 vhi2 bias
vmeas2 itotal2 dt2 0
nload2 dt2 dt2 0 0 nmos_lvt nfin=96 l=80n
vmreg2 ireg2 dr2 0
nlreg2 dr2 dr2 0 0 nmos_lvt nfin=2 l=20n
vmcmp2 icmp2 dc2 0
nlcmp2 dc2 dc2 0 0 nmos_lvt nfin=2 l=20n
xbias3 vdd 0 en logic_high logic_high logic_low logic_low itotal3 ireg3 icmp3 vlo3 vhi3 bias
vmeas3 itotal3 dt3 0
nload3 dt3 dt3 0 0 nmos_lvt nfin=96 l=80n
vmreg3 ireg3 dr3 0
nlreg3 dr3 dr3 0 0 nmos_lvt nfin=2 l=20n
vmcmp3 icmp3 dc3 0
nlcmp3 dc3 dc3 0 0 nmos_lvt nfin=2 l=20n
xbias4 vdd 0 en logic_low logic_low logic_high logic_low itotal4 ireg4 icmp4 vlo4 vhi4 bias
vmeas4 itotal4 dt4 0
nload4 dt4 dt4 0 0 nmos_lvt nfin=96 l=80n
vmreg4 ireg4 dr4 0
nlreg4 dr4 dr4 0 0 nmos_lvt nfin=2 l=20n
vmcmp4 icmp4 dc4 0
nlcmp4 dc4 dc4 0 0 nmos_lvt nfin=2 l=20n
xbias5 vdd 0 en logic_high logic_low logic_high logic_low itotal5 ireg5 icmp5 vlo5 vhi5 bias
vmeas5 itotal5 dt5 0
nload5 dt5 dt5 0 0 nmos_lvt nfin=96 l=80n
vmreg5 ireg5 dr5 0
nlreg5 dr5 dr5 0 0 nmos_lvt nfin=2 l=20n
vmcmp5 icmp5 dc5 0
nlcmp5 dc5 dc5 0 0 nmos_lvt nfin=2 l=20n
xbias6 vdd 0 en logic_low logic_high logic_high logic_low itotal6 ireg6 icmp6 vlo6 vhi6 bias
vmeas6 itotal6 dt6 0
nload6 dt6 dt6 0 0 nmos_lvt nfin=96 l=80n
vmreg6 ireg6 dr6 0
nlreg6 dr6 dr6 0 0 nmos_lvt nfin=2 l=20n
vmcmp6 icmp6 dc6 0
nlcmp6 dc6 dc6 0 0 nmos_lvt nfin=2 l=20n
xbias7 vdd 0 en logic_high logic_high logic_high logic_low itotal7 ireg7 icmp7 vlo7 vhi7 bias
vmeas7 itotal7 dt7 0
nload7 dt7 dt7 0 0 nmos_lvt nfin=96 l=80n
vmreg7 ireg7 dr7 0
nlreg7 dr7 dr7 0 0 nmos_lvt nfin=2 l=20n
vmcmp7 icmp7 dc7 0
nlcmp7 dc7 dc7 0 0 nmos_lvt nfin=2 l=20n
xbias8 vdd 0 en logic_low logic_low logic_low logic_high itotal8 ireg8 icmp8 vlo8 vhi8 bias
vmeas8 itotal8 dt8 0
nload8 dt8 dt8 0 0 nmos_lvt nfin=96 l=80n
vmreg8 ireg8 dr8 0
nlreg8 dr8 dr8 0 0 nmos_lvt nfin=2 l=20n
vmcmp8 icmp8 dc8 0
nlcmp8 dc8 dc8 0 0 nmos_lvt nfin=2 l=20n
xbias9 vdd 0 en logic_high logic_low logic_low logic_high itotal9 ireg9 icmp9 vlo9 vhi9 bias
vmeas9 itotal9 dt9 0
nload9 dt9 dt9 0 0 nmos_lvt nfin=96 l=80n
vmreg9 ireg9 dr9 0
nlreg9 dr9 dr9 0 0 nmos_lvt nfin=2 l=20n
vmcmp9 icmp9 dc9 0
nlcmp9 dc9 dc9 0 0 nmos_lvt nfin=2 l=20n
xbias10 vdd 0 en logic_low logic_high logic_low logic_high itotal10 ireg10 icmp10 vlo10 vhi10 bias
vmeas10 itotal10 dt10 0
nload10 dt10 dt10 0 0 nmos_lvt nfin=96 l=80n
vmreg10 ireg10 dr10 0
nlreg10 dr10 dr10 0 0 nmos_lvt nfin=2 l=20n
vmcmp10 icmp10 dc10 0
nlcmp10 dc10 dc10 0 0 nmos_lvt nfin=2 l=20n
xbias11 vdd 0 en logic_high logic_high logic_low logic_high itotal11 ireg11 icmp11 vlo11 vhi11 bias
vmeas11 itotal11 dt11 0
nload11 dt11 dt11 0 0 nmos_lvt nfin=96 l=80n
vmreg11 ireg11 dr11 0
nlreg11 dr11 dr11 0 0 nmos_lvt nfin=2 l=20n
vmcmp11 icmp11 dc11 0
nlcmp11 dc11 dc11 0 0 nmos_lvt nfin=2 l=20n
xbias12 vdd 0 en logic_low logic_low logic_high logic_high itotal12 ireg12 icmp12 vlo12 vhi12 bias
vmeas12 itotal12 dt12 0
nload12 dt12 dt12 0 0 nmos_lvt nfin=96 l=80n
vmreg12 ireg12 dr12 0
nlreg12 dr12 dr12 0 0 nmos_lvt nfin=2 l=20n
vmcmp12 icmp12 dc12 0
nlcmp12 dc12 dc12 0 0 nmos_lvt nfin=2 l=20n
xbias13 vdd 0 en logic_high logic_low logic_high logic_high itotal13 ireg13 icmp13 vlo13 vhi13 bias
vmeas13 itotal13 dt13 0
nload13 dt13 dt13 0 0 nmos_lvt nfin=96 l=80n
vmreg13 ireg13 dr13 0
nlreg13 dr13 dr13 0 0 nmos_lvt nfin=2 l=20n
vmcmp13 icmp13 dc13 0
nlcmp13 dc13 dc13 0 0 nmos_lvt nfin=2 l=20n
xbias14 vdd 0 en logic_low logic_high logic_high logic_high itotal14 ireg14 icmp14 vlo14 vhi14 bias
vmeas14 itotal14 dt14 0
nload14 dt14 dt14 0 0 nmos_lvt nfin=96 l=80n
vmreg14 ireg14 dr14 0
nlreg14 dr14 dr14 0 0 nmos_lvt nfin=2 l=20n
vmcmp14 icmp14 dc14 0
nlcmp14 dc14 dc14 0 0 nmos_lvt nfin=2 l=20n
xbias15 vdd 0 en logic_high logic_high logic_high logic_high itotal15 ireg15 icmp15 vlo15 vhi15 bias
vmeas15 itotal15 dt15 0
nload15 dt15 dt15 0 0 nmos_lvt nfin=96 l=80n
vmreg15 ireg15 dr15 0
nlreg15 dr15 dr15 0 0 nmos_lvt nfin=2 l=20n
vmcmp15 icmp15 dc15 0
nlcmp15 dc15 dc15 0 0 nmos_lvt nfin=2 l=20n

* References at both ends of the supply range
xsupply_low vdd_low 0 en_low logic_low logic_low logic_high logic_low it_low ir_low ic_low vlo_low vhi_low bias
nl_low it_low it_low 0 0 nmos_lvt nfin=96 l=80n
nr_low ir_low ir_low 0 0 nmos_lvt nfin=2 l=20n
nc_low ic_low ic_low 0 0 nmos_lvt nfin=2 l=20n
xsupply_high vdd_high 0 en_high logic_low logic_low logic_high logic_low it_high ir_high ic_high vlo_high vhi_high bias
nl_high it_high it_high 0 0 nmos_lvt nfin=96 l=80n
nr_high ir_high ir_high 0 0 nmos_lvt nfin=2 l=20n
nc_high ic_high ic_high 0 0 nmos_lvt nfin=2 l=20n

* Output held by a source for the compliance sweep, at the largest current (code 7, boosted)
xcomply vdd_comply 0 en_high logic_high logic_high logic_high logic_high it_comply ir_comply ic_comply vlo_comply vhi_comply bias
vcomply it_comply 0 0.4
nr_comply ir_comply ir_comply 0 0 nmos_lvt nfin=2 l=20n
nc_comply ic_comply ic_comply 0 0 nmos_lvt nfin=2 l=20n

* At ff_cold the zero-current state leaves nodes with no dc path in the first
* operating point, so every node gets 10 GOhm to ground.
.options method=trap rshunt=1e10
.control
tran 5p 40n
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt i(vmeas4)
meas tran itotal0 find i(vmeas0) at=38n
meas tran itotal1 find i(vmeas1) at=38n
meas tran itotal2 find i(vmeas2) at=38n
meas tran itotal3 find i(vmeas3) at=38n
meas tran itotal4 find i(vmeas4) at=38n
meas tran itotal5 find i(vmeas5) at=38n
meas tran itotal6 find i(vmeas6) at=38n
meas tran itotal7 find i(vmeas7) at=38n
meas tran itotal8 find i(vmeas8) at=38n
meas tran itotal9 find i(vmeas9) at=38n
meas tran itotal10 find i(vmeas10) at=38n
meas tran itotal11 find i(vmeas11) at=38n
meas tran itotal12 find i(vmeas12) at=38n
meas tran itotal13 find i(vmeas13) at=38n
meas tran itotal14 find i(vmeas14) at=38n
meas tran itotal15 find i(vmeas15) at=38n
meas tran ireg find i(vmreg4) at=38n
meas tran icmp find i(vmcmp4) at=38n
meas tran vlo find v(vlo4) at=38n
meas tran vhi find v(vhi4) at=38n
meas tran vlo_low find v(vlo_low) at=38n
meas tran vhi_low find v(vhi_low) at=38n
meas tran vlo_high find v(vlo_high) at=38n
meas tran vhi_high find v(vhi_high) at=38n
meas tran supply avg i(vdd_high) from=32n to=38n
meas tran enable_current avg i(ven_high) from=32n to=38n
meas tran enable_current_off avg i(ven_drive) from=0.5n to=1.9n
meas tran supply_off avg i(vdd) from=0.5n to=1.9n
dc vcomply 0.15 0.6 0.01
wrdata bias_comply.txt i(vcomply)
.endc
.end
