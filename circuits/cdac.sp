* 6-bit capacitor DAC for the stored control voltage
.subckt cdac vdd vss d0 d1 d2 d3 d4 d5 rst vlo vhi vdac

* array, 10 fF unit, total 64 units with the dummy
C0 vdac b0 {10f*cscale}
C1 vdac b1 {20f*cscale}
C2 vdac b2 {40f*cscale}
C3 vdac b3 {80f*cscale}
C4 vdac b4 {160f*cscale}
C5 vdac b5 {320f*cscale}
Cdummy vdac vss {10f*cscale}

* bottom plates to vhi when the bit is high, to vlo when low
Nhi0 vhi d0 b0 vss nmos_slvt l=20n nfin=1 ; slvt for 0.3 V gate drive at the references
Nlo0 vlo d0 b0 vdd pmos_slvt l=20n nfin=1 ; as Nhi0
Nhi1 vhi d1 b1 vss nmos_slvt l=20n nfin=1 ; one fin up to 80 fF, faster than the reference
Nlo1 vlo d1 b1 vdd pmos_slvt l=20n nfin=1 ; as Nhi1
Nhi2 vhi d2 b2 vss nmos_slvt l=20n nfin=1 ; as Nhi1
Nlo2 vlo d2 b2 vdd pmos_slvt l=20n nfin=1 ; as Nhi2
Nhi3 vhi d3 b3 vss nmos_slvt l=20n nfin=1 ; as Nhi1
Nlo3 vlo d3 b3 vdd pmos_slvt l=20n nfin=1 ; as Nhi3
Nhi4 vhi d4 b4 vss nmos_slvt l=20n nfin=2 ; fins scaled with the bit above 80 fF
Nlo4 vlo d4 b4 vdd pmos_slvt l=20n nfin=2 ; as Nhi4
Nhi5 vhi d5 b5 vss nmos_slvt l=20n nfin=4 ; as Nhi4
Nlo5 vlo d5 b5 vdd pmos_slvt l=20n nfin=4 ; as Nhi5

* top plate reset to vlo
Nreset vdac rst vlo vss nmos_slvt l=20n nfin=2 ; small, so its injection at release stays near 0.05 LSB

Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_b5 b5 vss {cwire}
.ends cdac
