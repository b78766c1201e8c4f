* follower testbench: standby hold of vctrl from c1
.include header.spice
.include cells.spice
.param level=0.34 start=0.34 en_on=1
.options method=trap gmin=1e-15 rshunt=1e15

Vdd vdd 0 {vdd}

* en rises at 1 ns through 1 kOhm, or stays low
Ven en_src 0 pwl(0 0 1n 0 1.03n {en_on*vdd})
Ren en_src en 1k

* c1 held as C1 holds it, the filter isolated from the start and the regulator off
Vc1 c1 0 {level}
Xfollower vdd 0 en c1 vctrl follower
Visolate isolate_src 0 {vdd}
Risolate isolate_src isolate 1k
Xfilter vdd 0 vctrl c1 isolate filter
Vreg_en reg_en 0 0
Xregulator vdd 0 vctrl vreg reg_en ibias regulator
Nibias ibias ibias 0 0 nmos_lvt l=40n nfin=4
Cvreg vreg 0 1p
Cw_vctrl vctrl 0 {cwire}
Cw_c1 c1 0 {cwire}
Cw_en en 0 {cwire}
.ic v(vctrl)={start}

.control
tran 20p 2u 0 1n
set wr_singlescale
set wr_vecnames
wrdata follower.txt v(vctrl) v(c1) i(vdd)
.endc
.end
