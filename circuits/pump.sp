* PFD charge pump
.subckt pump vdd vss up dn ipfd n0 n1 n2 n3 n4 irest coarse force_up force_dn hold vctrl c1

* steered current input
* Every mirror device is 80 nm. At 40 nm the drain-voltage difference to its diode gave 15 to 26 %
* of gain error at a few uA, where the mirrors run in subthreshold.
Npin ipfd ipfd vdd vdd pmos_lvt l=80n nfin=32 ; diode for the handover's steered current, two fins a unit

* N/16 scaling, valid for N = 14 to 18 only (N = 12 + 4*n4 + 2*n1 + n0 there)
Npb12 nref ipfd vdd vdd pmos_lvt l=80n nfin=24 ; twelve units always on
Npb4 nb4 ipfd vdd vdd pmos_lvt l=80n nfin=8 ; four units for n4
Npb2 nb2 ipfd vdd vdd pmos_lvt l=80n nfin=4 ; two units for n1
Npb1 nb1 ipfd vdd vdd pmos_lvt l=80n nfin=2 ; one unit for n0
Nsb4 nb4 n4 nref vss nmos_lvt l=20n nfin=4 ; passes the n4 units
Nsb2 nb2 n1 nref vss nmos_lvt l=20n nfin=2 ; passes the n1 units
Nsb1 nb1 n0 nref vss nmos_lvt l=20n nfin=1 ; passes the n0 unit
Nnref nref nref vss vss nmos_lvt l=80n nfin=64 ; diode carrying ipfd*N/16
Rhold nref nsrc {200k*rscale}
Nhold nsrc hold vss vss nmos_lvt l=20n nfin=1 ; hold grounds the source gates through Rhold

* current sources
Nsdn bsrc nsrc vss vss nmos_lvt l=80n nfin=64 ; dn source, 0.8 uA a fin at 50 uA keeps its saturation voltage low
Nsmir pmir nsrc vss vss nmos_lvt l=80n nfin=61 ; copies ipfd*N/16 to the up side, three fins short because its drain sits higher than the dn source's
Npmir pmir pmir vdd vdd pmos_lvt l=80n nfin=128 ; up-side diode
Nsup asrc pmir vdd vdd pmos_lvt l=80n nfin=128 ; up source, low density for headroom at ss_hot

* steering switches
Nsw1 vctrl up_b asrc vdd pmos_slvt l=20n nfin=16 ; up current to vctrl, wide for headroom
Nsw2 dump up asrc vdd pmos_slvt l=20n nfin=16 ; up current to the dump node
Nsw3 vctrl dn bsrc vss nmos_slvt l=20n nfin=16 ; dn current from vctrl, its gate load on dn close to Nsw2's on up
Nsw4 dump dn_b bsrc vss nmos_slvt l=20n nfin=16 ; dn current from the dump node
Niu1 up_b up vdd vdd pmos_lvt l=20n nfin=1 ; up complement
Niu2 up_b up vss vss nmos_lvt l=20n nfin=1 ; up complement
Nid1 dn_b dn vdd vdd pmos_lvt l=20n nfin=1 ; dn complement
Nid2 dn_b dn vss vss nmos_lvt l=20n nfin=1 ; dn complement
Niu3 up_d up_b vdd vdd pmos_lvt l=20n nfin=2 ; late copy of up for the up dummy
Niu4 up_d up_b vss vss nmos_lvt l=20n nfin=2 ; late copy of up for the up dummy
Nid3 dn_d dn_b vdd vdd pmos_lvt l=20n nfin=2 ; late copy of dn for the dn dummy
Nid4 dn_d dn_b vss vss nmos_lvt l=20n nfin=2 ; late copy of dn for the dn dummy

* source node dummies
* Nsw1 and Nsw4 switch one inverter after the other switch of their pair, so each moves its gate
* charge out of vctrl at one edge and gives it back to the dump node at the other. A dummy driven
* one inverter later again returns that charge to vctrl. Size them with the lock bench.
* Each dummy's source reaches its drain through 10 kOhm, because with both on one node the
* operating point of the sampler offset bench failed at ff_cold (singular matrix). 1 Ohm with the
* node's wire load was a time constant under a femtosecond, which stopped the PFD bench at tt.
Nud asrc up_d up_dummy vdd pmos_slvt l=20n nfin=4 ; up dummy, 4 fins for the least lock charge over corners
Rud up_dummy asrc {10k*rscale}
Ndd bsrc dn_d dn_dummy vss nmos_slvt l=20n nfin=2 ; dn dummy, 2 fins for the least lock charge over corners
Rdd dn_dummy bsrc {10k*rscale}

* dump buffer, unity gain from vctrl
Nbf1 bfm vctrl bcs vss nmos_slvt l=80n nfin=128 ; input pair, slvt for vctrl down to 0.2 V, large because each mV of offset puts 4.5 aC a cycle on vctrl
Nbf2 dump dump bcs vss nmos_slvt l=80n nfin=128 ; input pair, output fed back
Nbf3 bfm bfm vdd vdd pmos_lvt l=80n nfin=64 ; mirror load, 1.6 mV sigma, half the pair's fins to keep the load on bfm small
Nbf4 dump bfm vdd vdd pmos_lvt l=80n nfin=64 ; mirror load
Nbf5 bcs nref vss vss nmos_lvt l=80n nfin=16 ; tail from nref, so the buffer keeps the parked nodes through hold
Nbf6 bcs bbias vss vss nmos_lvt l=80n nfin=4 ; fixed tail, about 4.5 uA at tt
* In lock the handover leaves ipfd near zero, which starves the nref tail. The fixed leg keeps the
* dump node on vctrl then, so the source nodes carry no stray charge into vctrl at each reset.
Rbias vdd bbias {100k*rscale}
Nbias bbias bbias vss vss nmos_lvt l=80n nfin=4 ; diode for the fixed tail, long to match Nbf6

* restore current onto c1
* The force current comes from irest, which the bias sources whatever the handover steers, so it
* does not depend on ipfd or hold. The fine legs copy irest one to one (about 0.27 LSB a reference
* cycle onto C1 at tt) and coarse adds 29 times that (about 7.5 LSB a cycle).
Nrdio irest irest vss vss nmos_lvt l=80n nfin=4 ; diode for irest, 0.9 uA a fin like every mirror here
Nrmir rpd irest vss vss nmos_lvt l=80n nfin=4 ; copies irest to the up side's diode
Nrpd rpd rpd vdd vdd pmos_lvt l=80n nfin=4 ; up side's diode

* Each coarse leg takes its diode's gate through a pass device and is clamped off while coarse is
* low, so a fine burst that follows a coarse one carries no coarse current.
Nicp coarse_b coarse vdd vdd pmos_lvt l=20n nfin=1 ; coarse complement
Nicn coarse_b coarse vss vss nmos_lvt l=20n nfin=1 ; coarse complement
Nupass rpd coarse upg vss nmos_lvt l=20n nfin=2 ; passes the up diode's gate, no dc current
Nuclamp upg coarse vdd vdd pmos_lvt l=20n nfin=1 ; holds the up coarse gate at vdd while coarse is low
Ndpass irest coarse dng vss nmos_lvt l=20n nfin=2 ; passes the dn diode's gate, no dc current
Ndclamp dng coarse_b vss vss nmos_lvt l=20n nfin=1 ; holds the dn coarse gate at vss while coarse is low

* Each force path is two switches in series, and while it is off its middle node is parked on the
* dump buffer, which follows vctrl. The switch next to c1 then sees only the buffer's offset, so
* its leakage stays near zero even at ss_hot, and rvt keeps the outer switch's leakage small.
Nfup fup rpd vdd vdd pmos_lvt l=80n nfin=4 ; fine up, one to one with irest
Nfupc fup upg vdd vdd pmos_lvt l=80n nfin=116 ; coarse up, 29 times the fine leg, 100 uA with its lower drain voltage
Nfus1 fmu fub fup vdd pmos_rvt l=20n nfin=16 ; force_up, outer switch
Nfus2 c1 fub fmu vdd pmos_sram l=20n nfin=16 ; force_up, switch next to c1, sram for the least leakage
Nfpu fmu fub dump vss nmos_lvt l=20n nfin=1 ; parks the middle node while force_up is low
Nfdn fdn irest vss vss nmos_lvt l=80n nfin=4 ; fine dn, one to one with irest
Nfdnc fdn dng vss vss nmos_lvt l=80n nfin=116 ; coarse dn, as Nfupc
Nfds1 fmd force_dn fdn vss nmos_rvt l=20n nfin=12 ; force_dn, outer switch
Nfds2 c1 force_dn fmd vss nmos_sram l=20n nfin=12 ; force_dn, switch next to c1, sram for the least leakage
Nfpd fmd fdb dump vss nmos_lvt l=20n nfin=1 ; parks the middle node while force_dn is low

* force control
Nifu1 fub force_up vdd vdd pmos_lvt l=20n nfin=2 ; gate of both force_up switches and their park
Nifu2 fub force_up vss vss nmos_lvt l=20n nfin=2 ; gate of both force_up switches
Nifd1 fdb force_dn vdd vdd pmos_lvt l=20n nfin=1 ; park gate, high while force_dn is low
Nifd2 fdb force_dn vss vss nmos_lvt l=20n nfin=1 ; park gate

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
Cw_up_d up_d vss {cwire}
Cw_dn_d dn_d vss {cwire}
Cw_up_dummy up_dummy vss {cwire}
Cw_dn_dummy dn_dummy vss {cwire}
Cw_bfm bfm vss {cwire}
Cw_bcs bcs vss {cwire}
Cw_bbias bbias vss {cwire}
Cw_fup fup vss {cwire}
Cw_fdn fdn vss {cwire}
Cw_fmu fmu vss {cwire}
Cw_fmd fmd vss {cwire}
Cw_fub fub vss {cwire}
Cw_fdb fdb vss {cwire}
Cw_rpd rpd vss {cwire}
Cw_coarse_b coarse_b vss {cwire}
Cw_upg upg vss {cwire}
Cw_dng dng vss {cwire}
.ends pump
