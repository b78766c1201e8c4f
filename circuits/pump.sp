* PFD charge pump
.subckt pump vdd vss up dn ipfd n0 n1 n2 n3 n4 force_up force_dn hold vctrl c1

* steered current input
Npin ipfd ipfd vdd vdd pmos_lvt l=40n nfin=32 ; diode for the handover's steered current, two fins a unit

* N/16 scaling, valid for N = 14 to 18 only (N = 12 + 4*n4 + 2*n1 + n0 there)
Npb12 nref ipfd vdd vdd pmos_lvt l=40n nfin=24 ; twelve units always on
Npb4 nb4 ipfd vdd vdd pmos_lvt l=40n nfin=8 ; four units for n4
Npb2 nb2 ipfd vdd vdd pmos_lvt l=40n nfin=4 ; two units for n1
Npb1 nb1 ipfd vdd vdd pmos_lvt l=40n nfin=2 ; one unit for n0
Nsb4 nb4 n4 nref vss nmos_lvt l=20n nfin=4 ; passes the n4 units
Nsb2 nb2 n1 nref vss nmos_lvt l=20n nfin=2 ; passes the n1 units
Nsb1 nb1 n0 nref vss nmos_lvt l=20n nfin=1 ; passes the n0 unit
Nnref nref nref vss vss nmos_lvt l=40n nfin=32 ; diode carrying ipfd*N/16
Rhold nref nsrc {200k*rscale}
Nhold nsrc hold vss vss nmos_lvt l=20n nfin=1 ; hold grounds the source gates through Rhold

* current sources
Nsdn bsrc nsrc vss vss nmos_lvt l=40n nfin=32 ; dn source, l=40n for output resistance
Nsmir pmir nsrc vss vss nmos_lvt l=40n nfin=32 ; copies ipfd*N/16 to the up side
Npmir pmir pmir vdd vdd pmos_lvt l=40n nfin=32 ; up-side diode
Nsup asrc pmir vdd vdd pmos_lvt l=40n nfin=32 ; up source, l=40n for output resistance

* steering switches
Nsw1 vctrl up_b asrc vdd pmos_slvt l=20n nfin=8 ; up current to vctrl
Nsw2 dump up asrc vdd pmos_slvt l=20n nfin=8 ; up current to the dump node
Nsw3 vctrl dn bsrc vss nmos_slvt l=20n nfin=6 ; dn current from vctrl
Nsw4 dump dn_b bsrc vss nmos_slvt l=20n nfin=6 ; dn current from the dump node
Niu1 up_b up vdd vdd pmos_lvt l=20n nfin=1 ; up complement
Niu2 up_b up vss vss nmos_lvt l=20n nfin=1 ; up complement
Nid1 dn_b dn vdd vdd pmos_lvt l=20n nfin=1 ; dn complement
Nid2 dn_b dn vss vss nmos_lvt l=20n nfin=1 ; dn complement

* dump buffer, unity gain from vctrl
Nbf1 bfm vctrl bcs vss nmos_slvt l=20n nfin=2 ; input pair, slvt for vctrl down to 0.2 V
Nbf2 dump dump bcs vss nmos_slvt l=20n nfin=2 ; input pair, output fed back
Nbf3 bfm bfm vdd vdd pmos_lvt l=20n nfin=2 ; mirror load
Nbf4 dump bfm vdd vdd pmos_lvt l=20n nfin=2 ; mirror load
Nbf5 bcs nsrc vss vss nmos_lvt l=40n nfin=8 ; tail, a quarter of the pump current

* restore current onto c1
Nfup fup ipfd vdd vdd pmos_lvt l=40n nfin=72 ; 2.25 x ipfd, 99 uA at 44 uA
Nfus fup force_up c1 vss nmos_slvt l=20n nfin=16 ; force_up switch
Nfdn fdn nref vss vss nmos_lvt l=40n nfin=72 ; 2.25 x ipfd*N/16, unaffected by hold
Nfds c1 force_dn fdn vss nmos_slvt l=20n nfin=16 ; force_dn switch

* wiring
Cw_nref nref vss {cwire}
Cw_nb4 nb4 vss {cwire}
Cw_nb2 nb2 vss {cwire}
Cw_nb1 nb1 vss {cwire}
Cw_nsrc nsrc vss {cwire}
Cw_pmir pmir vss {cwire}
Cw_asrc asrc vss {cwire}
Cw_bsrc bsrc vss {cwire}
Cw_dump dump vss {cwire}
Cw_up_b up_b vss {cwire}
Cw_dn_b dn_b vss {cwire}
Cw_bfm bfm vss {cwire}
Cw_bcs bcs vss {cwire}
Cw_fup fup vss {cwire}
Cw_fdn fdn vss {cwire}
.ends pump
