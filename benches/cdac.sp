* cdac testbench
.include header.spice
.include cells.spice

.param vmid=0.34 span=48m rref=10k step=20n start=15n

Vdd vdd 0 {vdd}
Vss vss 0 0

* references through the bias block's output resistance
Vlo losrc 0 {vmid-span/2}
Rlo losrc vlo {rref}
Vhi hisrc 0 {vmid+span/2}
Rhi hisrc vhi {rref}

* reset, then a binary count through every code and back to zero
Vrst rstsrc 0 pwl(0 {vdd} 10n {vdd} 10.03n 0)
Rrst rstsrc rst 200
Vd0 d0src 0 pulse(0 {vdd} {start+step} 30p 30p {step-30p} {2*step})
Vd1 d1src 0 pulse(0 {vdd} {start+2*step} 30p 30p {2*step-30p} {4*step})
Vd2 d2src 0 pulse(0 {vdd} {start+4*step} 30p 30p {4*step-30p} {8*step})
Vd3 d3src 0 pulse(0 {vdd} {start+8*step} 30p 30p {8*step-30p} {16*step})
Vd4 d4src 0 pulse(0 {vdd} {start+16*step} 30p 30p {16*step-30p} {32*step})
Vd5 d5src 0 pulse(0 {vdd} {start+32*step} 30p 30p {32*step-30p} {64*step})
Rd0 d0src d0 200
Rd1 d1src d1 200
Rd2 d2src d2 200
Rd3 d3src d3 200
Rd4 d4src d4 200
Rd5 d5src d5 200

Xdac vdd vss d0 d1 d2 d3 d4 d5 rst vlo vhi vdac cdac

* comparator as the load, clock held low
Xcmp vdd vss 0 vdac vdac cmpout comparator
Ccmpout cmpout 0 2f

.options method=trap
.control
tran 1p 1350n 0 10p
set filetype=ascii
write dac.raw v(vdac) v(vlo) v(vhi) i(vhi) i(vlo)
meas tran d5_charge integ i(vd5) from=654n to=656n
meas tran d0_charge integ i(vd0) from=34n to=36n
meas tran rst_charge integ i(vrst) from=9.9n to=11n
.endc
.end
