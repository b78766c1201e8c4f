* cdac, behavioural
.subckt cdac vdd vss d0 d1 d2 d3 d4 d5 rst vlo vhi vdac
Bdac vdac vss v = v(vlo) + (v(vhi)-v(vlo))/64*(u(v(d0)-0.35) + 2*u(v(d1)-0.35) + 4*u(v(d2)-0.35) + 8*u(v(d3)-0.35) + 16*u(v(d4)-0.35) + 32*u(v(d5)-0.35))
.ends cdac
