* handover testbench: steady share against static phase error
.include header.spice
.include cells.spice
.param offset=0
.param period=4n
.option method=trap

Vdd vdd 0 {vdd}
Vddh vddh 0 {vdd}
Vss vss 0 0

* static logic levels through 1 kOhm
Vhi hi_src 0 {vdd}
Rhi hi_src hi 1k
Vlo lo_src 0 0
Rlo lo_src lo 1k

* PFD reset released between edges
Vrst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
Rrst rst_src rst 200

* clocks through 200 Ohm, 30 ps edges; div trails ref_d by offset
Vref ref_src 0 pulse(0 {vdd} {1n} 30p 30p {period/2-30p} {period})
Rref ref_src ref_d 200
Vdiv div_src 0 pulse(0 {vdd} {1n+offset} 30p 30p {period/2-30p} {period})
Rdiv div_src div 200

Xpfd vdd vss ref_d div up dn rst pfd
Xhand vddh vss up dn itotal iss_m ipfd_m pe_large handover

* sampler input stand-in: a diode-connected PMOS like the pump's, with the same fins
Nsamp iss iss vdd vdd pmos_lvt l=40n nfin=32
Viss iss iss_m 0
Vipfd ipfd ipfd_m 0
Xpump vdd vss up dn ipfd lo lo lo lo hi lo lo lo vctrl c1 pump
Itot vdd itotal 44u

* filter stand-in: C2 on vctrl, R1 to a stiff C1
Vc1 c1 0 0.35
Rfilt c1 vctrl {1.5k*rscale}
Cfilt vctrl 0 {2.4p*cscale}
Cpe pe_large 0 2f

.control
tran 4p 160n
set wr_singlescale
set wr_vecnames
wrdata handover.txt i(viss) i(vipfd) v(xhand.vint) v(pe_large) i(vddh) v(iss) v(ipfd) v(xhand.tail)
.endc
.end
