* ring, behavioural
* Phase integrator in cycles; p3 rises through n3 at whole cycles. The tuning law is fitted to the
* ring bench: f = beh_f0 + beh_fband*(band - beh_band0) + beh_kv*(vreg - beh_v0).
.subckt ring vdd vreg vss band0 band1 band2 band3 p1 n1 p2 n2 p3 n3
Bcode code vss v = u(v(band0)-0.35) + 2*u(v(band1)-0.35) + 4*u(v(band2)-0.35) + 8*u(v(band3)-0.35)
Bfreq vss phase i = 1e-12*({beh_f0} + {beh_fband}*(v(code)-{beh_band0}) + {beh_kv}*(v(vreg,vss)-{beh_v0}))
Cphase phase vss 1p
Bp3 p3 vss v = 0.5*v(vreg,vss)*(1 + tanh({beh_sharp}*sin(2*pi*v(phase))))
Bn3 n3 vss v = 0.5*v(vreg,vss)*(1 - tanh({beh_sharp}*sin(2*pi*v(phase))))
Bp1 p1 vss v = 0.5*v(vreg,vss)*(1 + tanh({beh_sharp}*sin(2*pi*(v(phase)+1/3))))
Bn1 n1 vss v = 0.5*v(vreg,vss)*(1 - tanh({beh_sharp}*sin(2*pi*(v(phase)+1/3))))
Bp2 p2 vss v = 0.5*v(vreg,vss)*(1 + tanh({beh_sharp}*sin(2*pi*(v(phase)+2/3))))
Bn2 n2 vss v = 0.5*v(vreg,vss)*(1 - tanh({beh_sharp}*sin(2*pi*(v(phase)+2/3))))
Ccode code vss 1f
.ends ring
