* pfd testbench: ref_d against div at 250 MHz
.include header.spice
.include cells.spice
.param offset=0
.param period=4n
.option method=trap

* supplies, the PFD on its own
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vss vss 0 0

* static logic levels through 1 kOhm, which also keeps the time step from collapsing
Vhi hi_src 0 {vdd}
Rhi hi_src hi 1k
Vlo lo_src 0 0
Rlo lo_src lo 1k

* reset held for the operating point, released between edges
Vrst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
Rrst rst_src rst 200

* clocks through 200 Ohm, 30 ps edges; div trails ref_d by offset
Vref ref_src 0 pulse(0 {vdd} {1n} 30p 30p {period/2-30p} {period})
Rref ref_src ref_d 200
Vdiv div_src 0 pulse(0 {vdd} {1n+offset} 30p 30p {period/2-30p} {period})
Rdiv div_src div 200

Xpfd vddp vss ref_d div up dn rst pfd

* next stages: the pump at N = 16 and the handover, biased as in the loop
Xpump vdd vss up dn ipfd lo lo lo lo hi irest lo lo lo lo vctrl c1 pump
Irest 0 irest 3.7u
Xhand vdd vss up dn itotal iss ipfd pe_large handover
Itot vdd itotal 15u
Nsamp iss iss vdd vdd pmos_lvt l=40n nfin=16

* filter stand-in: C2 on vctrl, R1 to a stiff C1
Vc1 c1 0 0.35
Rfilt c1 vctrl {1.5k*rscale}
Cfilt vctrl 0 {2.4p*cscale}

.control
tran 2p 9.6n
set wr_singlescale
set wr_vecnames
wrdata pfd.txt v(ref_d) v(div) v(up) v(dn) v(xpfd.reset) i(vref) i(vdiv) i(vrst) i(vddp)
.endc
.end
