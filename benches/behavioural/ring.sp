* ring, behavioural
* An XSPICE controlled sine carries the phase, and p3 rises through n3 where it rises through zero. The
* tuning law is fitted to the ring bench: f = beh_f0 + beh_fband*(band - beh_band0) + beh_kv*(vreg - beh_v0).
* A sine of an integrated phase node in a B source made every resumed session fail Newton at ff_cold,
* so the phase is kept inside the code model, and p1, n1 and p2, n2 repeat p3 and n3 in phase. The
* ring loads vreg with beh_iring at beh_v0, rising by beh_gring per volt, and with beh_cring.
.subckt ring vdd vreg vss band0 band1 band2 band3 p1 n1 p2 n2 p3 n3
Bcode code vss v = u(v(band0)-0.35) + 2*u(v(band1)-0.35) + 4*u(v(band2)-0.35) + 8*u(v(band3)-0.35)
Ccode code vss 1f
Bcontrol control vss v = v(vreg,vss) + {beh_fband}*(v(code)-{beh_band0})/{beh_kv}
Aphase control wave ring_phase
.model ring_phase sine(cntl_array=[{beh_v0-0.1} {beh_v0+0.1}] freq_array=[{beh_f0-0.1*beh_kv} {beh_f0+0.1*beh_kv}]
+ out_low=-1 out_high=1)
Rwave wave vss 1meg
Bp3 p3 vss v = 0.5*v(vreg,vss)*(1 + tanh({beh_sharp}*v(wave)))
Bn3 n3 vss v = 0.5*v(vreg,vss)*(1 - tanh({beh_sharp}*v(wave)))
Bp1 p1 vss v = 0.5*v(vreg,vss)*(1 + tanh({beh_sharp}*v(wave)))
Bn1 n1 vss v = 0.5*v(vreg,vss)*(1 - tanh({beh_sharp}*v(wave)))
Bp2 p2 vss v = 0.5*v(vreg,vss)*(1 + tanh({beh_sharp}*v(wave)))
Bn2 n2 vss v = 0.5*v(vreg,vss)*(1 - tanh({beh_sharp}*v(wave)))
Bload vreg vss i = {beh_iring} + {beh_gring}*(v(vreg,vss)-{beh_v0})
Cload vreg vss {beh_cring}
.ends ring
