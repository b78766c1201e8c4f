* Bias currents, references, supply rejection and start-up
.include header.spice
.include cells.spice

.param vdd_low=0.665 vdd_high=0.70 vdd_top=0.735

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
xbias0 vdd 0 en logic_low logic_low logic_low logic_low logic_low logic_low logic_low itotal0 ireg0 icmp0 irest0 vlo0 vhi0 bias
vmrest0 irest0 de0 0
nlrest0 de0 de0 0 0 nmos_lvt nfin=4 l=80n
vmeas0 itotal0 dt0 0
nload0 dt0 dt0 0 0 nmos_lvt nfin=96 l=80n
vmreg0 ireg0 dr0 0
nlreg0 dr0 dr0 0 0 nmos_lvt nfin=2 l=20n
vmcmp0 icmp0 dc0 0
nlcmp0 dc0 dc0 0 0 nmos_lvt nfin=2 l=20n
xbias1 vdd 0 en logic_high logic_low logic_low logic_low logic_high logic_low logic_low itotal1 ireg1 icmp1 irest1 vlo1 vhi1 bias
vmrest1 irest1 de1 0
nlrest1 de1 de1 0 0 nmos_lvt nfin=4 l=80n
vmeas1 itotal1 dt1 0
nload1 dt1 dt1 0 0 nmos_lvt nfin=96 l=80n
vmreg1 ireg1 dr1 0
nlreg1 dr1 dr1 0 0 nmos_lvt nfin=2 l=20n
vmcmp1 icmp1 dc1 0
nlcmp1 dc1 dc1 0 0 nmos_lvt nfin=2 l=20n
xbias2 vdd 0 en logic_low logic_high logic_low logic_low logic_low logic_high logic_low itotal2 ireg2 icmp2 irest2 vlo2 vhi2 bias
vmrest2 irest2 de2 0
nlrest2 de2 de2 0 0 nmos_lvt nfin=4 l=80n
vmeas2 itotal2 dt2 0
nload2 dt2 dt2 0 0 nmos_lvt nfin=96 l=80n
vmreg2 ireg2 dr2 0
nlreg2 dr2 dr2 0 0 nmos_lvt nfin=2 l=20n
vmcmp2 icmp2 dc2 0
nlcmp2 dc2 dc2 0 0 nmos_lvt nfin=2 l=20n
xbias3 vdd 0 en logic_high logic_high logic_low logic_low logic_high logic_high logic_low itotal3 ireg3 icmp3 irest3 vlo3 vhi3 bias
vmrest3 irest3 de3 0
nlrest3 de3 de3 0 0 nmos_lvt nfin=4 l=80n
vmeas3 itotal3 dt3 0
nload3 dt3 dt3 0 0 nmos_lvt nfin=96 l=80n
vmreg3 ireg3 dr3 0
nlreg3 dr3 dr3 0 0 nmos_lvt nfin=2 l=20n
vmcmp3 icmp3 dc3 0
nlcmp3 dc3 dc3 0 0 nmos_lvt nfin=2 l=20n
xbias4 vdd 0 en logic_low logic_low logic_high logic_low logic_low logic_low logic_high itotal4 ireg4 icmp4 irest4 vlo4 vhi4 bias
vmrest4 irest4 de4 0
nlrest4 de4 de4 0 0 nmos_lvt nfin=4 l=80n
vmeas4 itotal4 dt4 0
nload4 dt4 dt4 0 0 nmos_lvt nfin=96 l=80n
vmreg4 ireg4 dr4 0
nlreg4 dr4 dr4 0 0 nmos_lvt nfin=2 l=20n
vmcmp4 icmp4 dc4 0
nlcmp4 dc4 dc4 0 0 nmos_lvt nfin=2 l=20n
xbias5 vdd 0 en logic_high logic_low logic_high logic_low logic_high logic_low logic_high itotal5 ireg5 icmp5 irest5 vlo5 vhi5 bias
vmrest5 irest5 de5 0
nlrest5 de5 de5 0 0 nmos_lvt nfin=4 l=80n
vmeas5 itotal5 dt5 0
nload5 dt5 dt5 0 0 nmos_lvt nfin=96 l=80n
vmreg5 ireg5 dr5 0
nlreg5 dr5 dr5 0 0 nmos_lvt nfin=2 l=20n
vmcmp5 icmp5 dc5 0
nlcmp5 dc5 dc5 0 0 nmos_lvt nfin=2 l=20n
xbias6 vdd 0 en logic_low logic_high logic_high logic_low logic_low logic_high logic_high itotal6 ireg6 icmp6 irest6 vlo6 vhi6 bias
vmrest6 irest6 de6 0
nlrest6 de6 de6 0 0 nmos_lvt nfin=4 l=80n
vmeas6 itotal6 dt6 0
nload6 dt6 dt6 0 0 nmos_lvt nfin=96 l=80n
vmreg6 ireg6 dr6 0
nlreg6 dr6 dr6 0 0 nmos_lvt nfin=2 l=20n
vmcmp6 icmp6 dc6 0
nlcmp6 dc6 dc6 0 0 nmos_lvt nfin=2 l=20n
xbias7 vdd 0 en logic_high logic_high logic_high logic_low logic_high logic_high logic_high itotal7 ireg7 icmp7 irest7 vlo7 vhi7 bias
vmrest7 irest7 de7 0
nlrest7 de7 de7 0 0 nmos_lvt nfin=4 l=80n
vmeas7 itotal7 dt7 0
nload7 dt7 dt7 0 0 nmos_lvt nfin=96 l=80n
vmreg7 ireg7 dr7 0
nlreg7 dr7 dr7 0 0 nmos_lvt nfin=2 l=20n
vmcmp7 icmp7 dc7 0
nlcmp7 dc7 dc7 0 0 nmos_lvt nfin=2 l=20n
xbias8 vdd 0 en logic_low logic_low logic_low logic_high logic_low logic_low logic_high itotal8 ireg8 icmp8 irest8 vlo8 vhi8 bias
vmrest8 irest8 de8 0
nlrest8 de8 de8 0 0 nmos_lvt nfin=4 l=80n
vmeas8 itotal8 dt8 0
nload8 dt8 dt8 0 0 nmos_lvt nfin=96 l=80n
vmreg8 ireg8 dr8 0
nlreg8 dr8 dr8 0 0 nmos_lvt nfin=2 l=20n
vmcmp8 icmp8 dc8 0
nlcmp8 dc8 dc8 0 0 nmos_lvt nfin=2 l=20n
xbias9 vdd 0 en logic_high logic_low logic_low logic_high logic_low logic_low logic_high itotal9 ireg9 icmp9 irest9 vlo9 vhi9 bias
vmrest9 irest9 de9 0
nlrest9 de9 de9 0 0 nmos_lvt nfin=4 l=80n
vmeas9 itotal9 dt9 0
nload9 dt9 dt9 0 0 nmos_lvt nfin=96 l=80n
vmreg9 ireg9 dr9 0
nlreg9 dr9 dr9 0 0 nmos_lvt nfin=2 l=20n
vmcmp9 icmp9 dc9 0
nlcmp9 dc9 dc9 0 0 nmos_lvt nfin=2 l=20n
xbias10 vdd 0 en logic_low logic_high logic_low logic_high logic_low logic_low logic_high itotal10 ireg10 icmp10 irest10 vlo10 vhi10 bias
vmrest10 irest10 de10 0
nlrest10 de10 de10 0 0 nmos_lvt nfin=4 l=80n
vmeas10 itotal10 dt10 0
nload10 dt10 dt10 0 0 nmos_lvt nfin=96 l=80n
vmreg10 ireg10 dr10 0
nlreg10 dr10 dr10 0 0 nmos_lvt nfin=2 l=20n
vmcmp10 icmp10 dc10 0
nlcmp10 dc10 dc10 0 0 nmos_lvt nfin=2 l=20n
xbias11 vdd 0 en logic_high logic_high logic_low logic_high logic_low logic_low logic_high itotal11 ireg11 icmp11 irest11 vlo11 vhi11 bias
vmrest11 irest11 de11 0
nlrest11 de11 de11 0 0 nmos_lvt nfin=4 l=80n
vmeas11 itotal11 dt11 0
nload11 dt11 dt11 0 0 nmos_lvt nfin=96 l=80n
vmreg11 ireg11 dr11 0
nlreg11 dr11 dr11 0 0 nmos_lvt nfin=2 l=20n
vmcmp11 icmp11 dc11 0
nlcmp11 dc11 dc11 0 0 nmos_lvt nfin=2 l=20n
xbias12 vdd 0 en logic_low logic_low logic_high logic_high logic_low logic_low logic_high itotal12 ireg12 icmp12 irest12 vlo12 vhi12 bias
vmrest12 irest12 de12 0
nlrest12 de12 de12 0 0 nmos_lvt nfin=4 l=80n
vmeas12 itotal12 dt12 0
nload12 dt12 dt12 0 0 nmos_lvt nfin=96 l=80n
vmreg12 ireg12 dr12 0
nlreg12 dr12 dr12 0 0 nmos_lvt nfin=2 l=20n
vmcmp12 icmp12 dc12 0
nlcmp12 dc12 dc12 0 0 nmos_lvt nfin=2 l=20n
xbias13 vdd 0 en logic_high logic_low logic_high logic_high logic_low logic_low logic_high itotal13 ireg13 icmp13 irest13 vlo13 vhi13 bias
vmrest13 irest13 de13 0
nlrest13 de13 de13 0 0 nmos_lvt nfin=4 l=80n
vmeas13 itotal13 dt13 0
nload13 dt13 dt13 0 0 nmos_lvt nfin=96 l=80n
vmreg13 ireg13 dr13 0
nlreg13 dr13 dr13 0 0 nmos_lvt nfin=2 l=20n
vmcmp13 icmp13 dc13 0
nlcmp13 dc13 dc13 0 0 nmos_lvt nfin=2 l=20n
xbias14 vdd 0 en logic_low logic_high logic_high logic_high logic_low logic_low logic_high itotal14 ireg14 icmp14 irest14 vlo14 vhi14 bias
vmrest14 irest14 de14 0
nlrest14 de14 de14 0 0 nmos_lvt nfin=4 l=80n
vmeas14 itotal14 dt14 0
nload14 dt14 dt14 0 0 nmos_lvt nfin=96 l=80n
vmreg14 ireg14 dr14 0
nlreg14 dr14 dr14 0 0 nmos_lvt nfin=2 l=20n
vmcmp14 icmp14 dc14 0
nlcmp14 dc14 dc14 0 0 nmos_lvt nfin=2 l=20n
xbias15 vdd 0 en logic_high logic_high logic_high logic_high logic_low logic_low logic_high itotal15 ireg15 icmp15 irest15 vlo15 vhi15 bias
vmrest15 irest15 de15 0
nlrest15 de15 de15 0 0 nmos_lvt nfin=4 l=80n
vmeas15 itotal15 dt15 0
nload15 dt15 dt15 0 0 nmos_lvt nfin=96 l=80n
vmreg15 ireg15 dr15 0
nlreg15 dr15 dr15 0 0 nmos_lvt nfin=2 l=20n
vmcmp15 icmp15 dc15 0
nlcmp15 dc15 dc15 0 0 nmos_lvt nfin=2 l=20n

* References at both ends of the supply range
xsupply_low vdd_low 0 en_low logic_low logic_low logic_high logic_low logic_low logic_low vdd_low it_low ir_low ic_low ie_low vlo_low vhi_low bias
ne_low ie_low ie_low 0 0 nmos_lvt nfin=4 l=80n
nl_low it_low it_low 0 0 nmos_lvt nfin=96 l=80n
nr_low ir_low ir_low 0 0 nmos_lvt nfin=2 l=20n
nc_low ic_low ic_low 0 0 nmos_lvt nfin=2 l=20n
xsupply_high vdd_high 0 en_high logic_low logic_low logic_high logic_low logic_low logic_low vdd_high it_high ir_high ic_high ie_high vlo_high vhi_high bias
ne_high ie_high ie_high 0 0 nmos_lvt nfin=4 l=80n
nl_high it_high it_high 0 0 nmos_lvt nfin=96 l=80n
nr_high ir_high ir_high 0 0 nmos_lvt nfin=2 l=20n
nc_high ic_high ic_high 0 0 nmos_lvt nfin=2 l=20n

* The lowest, preset and highest windows across the supply range, vdd stepped from 0.665 to
* 0.735 V at 20 ns. Every window is a tap of the same string, so these three bound the rest.
vdd_ramp vdd_ramp 0 pwl(0 {vdd_low} 20n {vdd_low} 24n {vdd_top})
ven_ramp en_ramp_drive 0 pwl(0 0 2n 0 2.03n {vdd_low} 20n {vdd_low} 24n {vdd_top})
ren_ramp en_ramp_drive en_ramp 200
xramp0 vdd_ramp 0 en_ramp logic_low logic_low logic_high logic_low 0 0 0 it_ramp0 ir_ramp0 ic_ramp0 ie_ramp0 vlo_ramp0 vhi_ramp0 bias
nl_ramp0 it_ramp0 it_ramp0 0 0 nmos_lvt nfin=96 l=80n
nr_ramp0 ir_ramp0 ir_ramp0 0 0 nmos_lvt nfin=2 l=20n
nc_ramp0 ic_ramp0 ic_ramp0 0 0 nmos_lvt nfin=2 l=20n
vme_ramp0 ie_ramp0 de_ramp0 0
ne_ramp0 de_ramp0 de_ramp0 0 0 nmos_lvt nfin=4 l=80n
xramp4 vdd_ramp 0 en_ramp logic_low logic_low logic_high logic_low 0 0 vdd_ramp it_ramp4 ir_ramp4 ic_ramp4 ie_ramp4 vlo_ramp4 vhi_ramp4 bias
nl_ramp4 it_ramp4 it_ramp4 0 0 nmos_lvt nfin=96 l=80n
nr_ramp4 ir_ramp4 ir_ramp4 0 0 nmos_lvt nfin=2 l=20n
nc_ramp4 ic_ramp4 ic_ramp4 0 0 nmos_lvt nfin=2 l=20n
vme_ramp4 ie_ramp4 de_ramp4 0
ne_ramp4 de_ramp4 de_ramp4 0 0 nmos_lvt nfin=4 l=80n
xramp7 vdd_ramp 0 en_ramp logic_low logic_low logic_high logic_low vdd_ramp vdd_ramp vdd_ramp it_ramp7 ir_ramp7 ic_ramp7 ie_ramp7 vlo_ramp7 vhi_ramp7 bias
nl_ramp7 it_ramp7 it_ramp7 0 0 nmos_lvt nfin=96 l=80n
nr_ramp7 ir_ramp7 ir_ramp7 0 0 nmos_lvt nfin=2 l=20n
nc_ramp7 ic_ramp7 ic_ramp7 0 0 nmos_lvt nfin=2 l=20n
vme_ramp7 ie_ramp7 de_ramp7 0
ne_ramp7 de_ramp7 de_ramp7 0 0 nmos_lvt nfin=4 l=80n

* Window steps into the DAC at code 32 and its comparator: 4 to 5 at 25 ns, 5 to 0 at 45 ns
vw0 w0_drive 0 pwl(0 0 25n 0 25.03n {vdd} 45n {vdd} 45.03n 0)
rw0 w0_drive step_w0 1k
vw1 w1_drive 0 0
rw1 w1_drive step_w1 1k
vw2 w2_drive 0 pwl(0 {vdd} 45n {vdd} 45.03n 0)
rw2 w2_drive step_w2 1k
xstep vdd 0 en logic_low logic_low logic_high logic_low step_w0 step_w1 step_w2 it_step ir_step ic_step ie_step vlo_step vhi_step bias
nl_step it_step it_step 0 0 nmos_lvt nfin=96 l=80n
nr_step ir_step ir_step 0 0 nmos_lvt nfin=2 l=20n
nc_step ic_step ic_step 0 0 nmos_lvt nfin=2 l=20n
ne_step ie_step ie_step 0 0 nmos_lvt nfin=4 l=80n
vdac_rst dac_rst_drive 0 pwl(0 {vdd} 10n {vdd} 10.03n 0)
rdac_rst dac_rst_drive dac_rst 200
vdac_d5 dac_d5_drive 0 pwl(0 0 12n 0 12.03n {vdd})
rdac_d5 dac_d5_drive dac_d5 200
xdac vdd 0 logic_low logic_low logic_low logic_low logic_low dac_d5 dac_rst vlo_step vhi_step vdac cdac
xdac_cmp vdd 0 logic_low vdac vdac dac_cmp comparator
cdac_cmp dac_cmp 0 2f
cw_step_w0 step_w0 0 {cwire}
cw_step_w1 step_w1 0 {cwire}
cw_step_w2 step_w2 0 {cwire}
cw_vdac vdac 0 {cwire}

* Output held by a source for the compliance sweep, at the largest current (code 7, boosted)
xcomply vdd_comply 0 en_high logic_high logic_high logic_high logic_high logic_low logic_low vdd_comply it_comply ir_comply ic_comply ie_comply vlo_comply vhi_comply bias
ne_comply ie_comply ie_comply 0 0 nmos_lvt nfin=4 l=80n
vcomply it_comply 0 0.4
nr_comply ir_comply ir_comply 0 0 nmos_lvt nfin=2 l=20n
nc_comply ic_comply ic_comply 0 0 nmos_lvt nfin=2 l=20n

* At ff_cold the zero-current state leaves nodes with no dc path in the first
* operating point, so every node gets 10 GOhm to ground.
.options method=trap rshunt=1e10
.control
tran 5p 65n
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt i(vmeas4)
wrdata bias_window.txt v(vlo_step) v(vhi_step)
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
meas tran window_vlo0 find v(vlo0) at=38n
meas tran window_vhi0 find v(vhi0) at=38n
meas tran window_vlo1 find v(vlo1) at=38n
meas tran window_vhi1 find v(vhi1) at=38n
meas tran window_vlo2 find v(vlo2) at=38n
meas tran window_vhi2 find v(vhi2) at=38n
meas tran window_vlo3 find v(vlo3) at=38n
meas tran window_vhi3 find v(vhi3) at=38n
meas tran window_vlo4 find v(vlo4) at=38n
meas tran window_vhi4 find v(vhi4) at=38n
meas tran window_vlo5 find v(vlo5) at=38n
meas tran window_vhi5 find v(vhi5) at=38n
meas tran window_vlo6 find v(vlo6) at=38n
meas tran window_vhi6 find v(vhi6) at=38n
meas tran window_vlo7 find v(vlo7) at=38n
meas tran window_vhi7 find v(vhi7) at=38n
meas tran restore0 find i(vmrest0) at=38n
meas tran restore1 find i(vmrest1) at=38n
meas tran restore2 find i(vmrest2) at=38n
meas tran restore3 find i(vmrest3) at=38n
meas tran restore4 find i(vmrest4) at=38n
meas tran restore5 find i(vmrest5) at=38n
meas tran restore6 find i(vmrest6) at=38n
meas tran restore7 find i(vmrest7) at=38n
meas tran ramp_vlo_low0 find v(vlo_ramp0) at=19n
meas tran ramp_vhi_low0 find v(vhi_ramp0) at=19n
meas tran ramp_vlo_high0 find v(vlo_ramp0) at=38n
meas tran ramp_vhi_high0 find v(vhi_ramp0) at=38n
meas tran ramp_vlo_low4 find v(vlo_ramp4) at=19n
meas tran ramp_vhi_low4 find v(vhi_ramp4) at=19n
meas tran ramp_vlo_high4 find v(vlo_ramp4) at=38n
meas tran ramp_vhi_high4 find v(vhi_ramp4) at=38n
meas tran ramp_vlo_low7 find v(vlo_ramp7) at=19n
meas tran ramp_vhi_low7 find v(vhi_ramp7) at=19n
meas tran ramp_vlo_high7 find v(vlo_ramp7) at=38n
meas tran ramp_vhi_high7 find v(vhi_ramp7) at=38n
meas tran irest_low find i(vme_ramp4) at=19n
meas tran irest_high find i(vme_ramp4) at=38n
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
