* ring oscillator
.subckt ring vdd vreg vss band0 band1 band2 band3 p1 n1 p2 n2 p3 n3
Nn1 p2 p1 vss vss nmos_lvt l=20n nfin=4 ; placeholder
Np1 p2 p1 vreg vdd pmos_lvt l=20n nfin=4 ; placeholder
.ends
