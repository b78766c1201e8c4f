* Ring frequency with the sampler attached to p3 and n3
.include header.spice
.include cells.spice

* operating point, overridden by the driver
.param band0=0 band1=0 band2=0 band3=1 vctrl_set=0.35 ref_level=1 iss_set=40u

* supply, control and codes
vdd vdd 0 {vdd}
vctrl_src vctrl_drive 0 {vctrl_set}
rctrl vctrl_drive vctrl 10
ven en_drive 0 {vdd}
ren en_drive en 200
vband0 band0_drive 0 {band0*vdd}
rband0 band0_drive band0 200
vband1 band1_drive 0 {band1*vdd}
rband1 band1_drive band1 200
vband2 band2_drive 0 {band2*vdd}
rband2 band2_drive band2 200
vband3 band3_drive 0 {band3*vdd}
rband3 band3_drive band3 200
vt2 t2_drive 0 {vdd}
rt2 t2_drive t2 200
vt1 t1 0 0
vt0 t0 0 0

* sampler held in one phase, pump stopped
vref_s ref_s_drive 0 {ref_level*vdd}
rref_s ref_s_drive ref_s 200
vref_sb ref_sb_drive 0 {(1-ref_level)*vdd}
rref_sb ref_sb_drive ref_sb 200
vpulse pulse 0 0
vhold hold 0 {vdd}
iiss iss 0 {iss_set}

* blocks
xbias vdd 0 en t0 t1 t2 0 0 0 vdd itotal ireg icmp irest vlo vhi bias
xregulator vdd 0 vctrl vreg en ireg regulator
xring vdd vreg 0 band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 ring
xsampler vdd 0 p3 n3 ref_s ref_sb pulse iss hold vctrl sampler

* consumer loads
nitotal itotal itotal 0 0 nmos_lvt nfin=2 l=20n
nicmp icmp icmp 0 0 nmos_lvt nfin=2 l=20n
nirest irest irest 0 0 nmos_lvt nfin=4 l=80n

* ring loads as in circuits/hyarin.sp: divider and output buffer inputs, dummies, wires
cinput_p3 p3 0 0.35f
cinput_n3 n3 0 0.35f
cinput_p2 p2 0 0.35f
cinput_n2 n2 0 0.35f
cdummy_p1 p1 0 {6.74f*cscale}
cdummy_n1 n1 0 {6.74f*cscale}
cdummy_p2 p2 0 {6.4f*cscale}
cdummy_n2 n2 0 {6.4f*cscale}
cw_p1 p1 0 {cwire}
cw_n1 n1 0 {cwire}
cw_p2 p2 0 {cwire}
cw_n2 n2 0 {cwire}
cw_p3 p3 0 {cwire}
cw_n3 n3 0 {cwire}

* wire load
cw_vctrl vctrl 0 {cwire}
cw_vreg vreg 0 {cwire}
cw_itotal itotal 0 {cwire}
cw_ireg ireg 0 {cwire}
cw_icmp icmp 0 {cwire}
cw_irest irest 0 {cwire}
cw_iss iss 0 {cwire}
cw_ref_s ref_s 0 {cwire}
cw_ref_sb ref_sb 0 {cwire}

* Kick the ring from p1 low. The sampler's open switches leave its hold and dummy
* capacitors floating at dc, and at ff_cold no leakage ties them down, so every node
* gets 10 GOhm to ground for the operating point (50 us on 5 fF, nothing at 4 GHz).
.ic v(p1)=0
.options method=trap reltol=1e-4 rshunt=1e10
.tran 1p 18n

* Mean period over 32 cycles after a 4 ns start
.meas tran first when v(p3)=v(n3) rise=1 from=4n
.meas tran last when v(p3)=v(n3) rise=33 from=4n
.meas tran frequency param='32/(last-first)'
.end
