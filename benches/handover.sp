* handover testbench: steady share against static phase error
.include header.spice
.include cells.spice
.param offset=0
.param itot=15u
.param vint_start=0 vref_start=0
.param period=4n
.option method=trap

Vdd vdd 0 {vdd}
Vddh vddh 0 {vdd}
Vss vss 0 0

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
Itot vdd itotal {itot}

* next stages: the input diodes of the sampler and the pump, and the pump's gate load on up and dn
Nsamp iss iss vdd vdd pmos_lvt l=80n nfin=32
Npump ipfd ipfd vdd vdd pmos_lvt l=80n nfin=32
Viss iss iss_m 0
Vipfd ipfd ipfd_m 0
Cup up 0 0.64f
Cdn dn 0 0.60f
Cpe pe_large 0 2f

* start the integrators near their final levels
.ic v(xhand.vint)={vint_start} v(xhand.vref)={vref_start}

.control
tran 4p 80n
set wr_singlescale
set wr_vecnames
wrdata handover.txt i(viss) i(vipfd) v(xhand.vint) v(xhand.vref) v(pe_large) i(vddh)
rusage totiter traniter tranpoints trantime
.endc
.end
