* divider: ring clock restore, TSPC divide by 14 to 18
.subckt divider vdd vss vreg in_p in_n n0 n1 n2 n3 n4 rst div div_clk

* restore the ring swing
Cc_p in_p gp {8f*cscale}
Cc_n in_n gn {8f*cscale}
Rf_p ap gp {500k*rscale}
Rf_n an gn {500k*rscale}
Nmip ap gp vss vss nmos_lvt l=20n nfin=1 ; one fin keeps the ring node load near 0.35 fF at tt
Npip ap gp vdd vdd pmos_lvt l=20n nfin=1 ; matches the nmos so the self-bias sits near vdd/2
Nmin an gn vss vss nmos_lvt l=20n nfin=1 ; same as the in_p side for equal ring loads
Npin an gn vdd vdd pmos_lvt l=20n nfin=1 ; same as the in_p side for equal ring loads
* match the output buffer's load on the ring
* These stand in for its enable devices and the driver on the in_n side, to within 0.01 fF.
Cm_gp gp vss {0.012f*cscale}
Cm_gn gn vss {0.012f*cscale}
Cm_an an vss {0.2f*cscale}
Nmck clk ap vss vss nmos_lvt l=20n nfin=2 ; drives the clocked gates of four flip-flops
Npck clk ap vdd vdd pmos_lvt l=20n nfin=2 ; drives the clocked gates of four flip-flops

* delay the release of rst
* Without it the lag of clk behind the ring lets a crossing just before rst falls be counted.
Rrst rst rd {18k*rscale}
Crst rd vss {2f*cscale}

* prescaler by 4 or 5, o1 = nor(q2, o3 & mod) sampled
* mod = n1 & vb | n0 & u & v is folded into the pull-up and pull-down networks.
Np1a x1a q2 vdd vdd pmos_lvt l=20n nfin=1 ; minimum
Np1b x1c o3 x1a vdd pmos_lvt l=20n nfin=1 ; minimum
Np1c x1b n1 x1a vdd pmos_lvt l=20n nfin=1 ; static select, minimum
Np1d x1b vb x1a vdd pmos_lvt l=20n nfin=1 ; minimum
Np1e x1c n0 x1b vdd pmos_lvt l=20n nfin=1 ; static select, minimum
Np1f x1c u x1b vdd pmos_lvt l=20n nfin=1 ; minimum
Np1g x1c v x1b vdd pmos_lvt l=20n nfin=1 ; minimum
Np1h a1 clk x1c vdd pmos_lvt l=20n nfin=1 ; clocked pull-up next to the output
Nn1a a1 q2 vss vss nmos_lvt l=20n nfin=1 ; minimum
Nn1b a1 o3 y1a vss nmos_lvt l=20n nfin=1 ; minimum
Nn1c y1a n1 y1b vss nmos_lvt l=20n nfin=1 ; static select, minimum
Nn1d y1b vb vss vss nmos_lvt l=20n nfin=1 ; minimum
Nn1e y1a n0 y1c vss nmos_lvt l=20n nfin=1 ; static select, minimum
Nn1f y1c u y1d vss nmos_lvt l=20n nfin=1 ; minimum
Nn1g y1d v vss vss nmos_lvt l=20n nfin=1 ; minimum
Np1p b1 clk vdd vdd pmos_lvt l=20n nfin=1 ; precharge
Nn1p b1 a1 z1 vss nmos_lvt l=20n nfin=1 ; evaluate
Nn1q z1 clk vss vss nmos_lvt l=20n nfin=1 ; evaluate
Np1o o1 b1 vdd vdd pmos_lvt l=20n nfin=1 ; output stage, minimum
Nn1o o1 clk w1 vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Nn1r w1 b1 vss vss nmos_lvt l=20n nfin=1 ; output stage, minimum

* o2 = !o1 sampled, q2 = !o2
Np2a x2 o1 vdd vdd pmos_lvt l=20n nfin=1 ; minimum
Np2b a2 clk x2 vdd pmos_lvt l=20n nfin=1 ; clocked pull-up
Nn2a a2 o1 vss vss nmos_lvt l=20n nfin=1 ; minimum
Np2p b2 clk vdd vdd pmos_lvt l=20n nfin=1 ; precharge
Nn2p b2 a2 z2 vss nmos_lvt l=20n nfin=1 ; evaluate
Nn2q z2 clk vss vss nmos_lvt l=20n nfin=1 ; evaluate
Np2o o2 b2 vdd vdd pmos_lvt l=20n nfin=1 ; output stage, minimum
Nn2o o2 clk w2 vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Nn2r w2 b2 vss vss nmos_lvt l=20n nfin=1 ; output stage, minimum
* Pulling a2 low holds q2 high, which parks the prescaler at o1 = 0, q2 = o3 = 1, one step
* past an output edge. The first counted crossing drops q2, so div fires N - 1 cycles later.
* A release right at the set-up point can leave q2 mid-rail for half a cycle and upset the count.
Nn2s a2 rd vss vss nmos_lvt l=20n nfin=1 ; minimum, beats the two stacked pull-ups
Npq2 q2 o2 vdd vdd pmos_lvt l=20n nfin=2 ; also clocks the counter
Nnq2 q2 o2 vss vss nmos_lvt l=20n nfin=2 ; also clocks the counter

* o3 = q2 one ring cycle late
Np3a x3 o2 vdd vdd pmos_lvt l=20n nfin=1 ; minimum
Np3b a3 clk x3 vdd pmos_lvt l=20n nfin=1 ; clocked pull-up
Nn3a a3 o2 vss vss nmos_lvt l=20n nfin=1 ; minimum
Np3p b3 clk vdd vdd pmos_lvt l=20n nfin=1 ; precharge
Nn3p b3 a3 z3 vss nmos_lvt l=20n nfin=1 ; evaluate
Nn3q z3 clk vss vss nmos_lvt l=20n nfin=1 ; evaluate
Np3o o3 b3 vdd vdd pmos_lvt l=20n nfin=1 ; output stage, minimum
Nn3o o3 clk w3 vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Nn3r w3 b3 vss vss nmos_lvt l=20n nfin=1 ; output stage, minimum

* counter by 3 (n4 = 0) or 4 on q2, u = !(vb & (u | n4)) sampled
Npua xua vb vdd vdd pmos_lvt l=20n nfin=1 ; minimum
Npub xub u vdd vdd pmos_lvt l=20n nfin=1 ; minimum
Npuc xua n4 xub vdd pmos_lvt l=20n nfin=1 ; static select, minimum
Npud au q2 xua vdd pmos_lvt l=20n nfin=1 ; clocked pull-up
Nnua au vb yu vss nmos_lvt l=20n nfin=1 ; minimum
Nnub yu u vss vss nmos_lvt l=20n nfin=1 ; minimum
Nnuc yu n4 vss vss nmos_lvt l=20n nfin=1 ; static select, minimum
Npup bu q2 vdd vdd pmos_lvt l=20n nfin=1 ; precharge
Nnup bu au zu vss nmos_lvt l=20n nfin=1 ; evaluate
Nnuq zu q2 vss vss nmos_lvt l=20n nfin=1 ; evaluate
Npuo u bu vdd vdd pmos_lvt l=20n nfin=1 ; output stage, minimum
Nnuo u q2 wu vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Nnur wu bu vss vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Nnus bu rd vss vss nmos_lvt l=20n nfin=1 ; reset to u = 1, q2 stays high in reset

* v = !u sampled, vb = !v
Npva xv u vdd vdd pmos_lvt l=20n nfin=1 ; minimum
Npvb av q2 xv vdd pmos_lvt l=20n nfin=1 ; clocked pull-up
Nnva av u vss vss nmos_lvt l=20n nfin=1 ; minimum
Npvp bv q2 vdd vdd pmos_lvt l=20n nfin=1 ; precharge
Nnvp bv av zv vss nmos_lvt l=20n nfin=1 ; evaluate
Nnvq zv q2 vss vss nmos_lvt l=20n nfin=1 ; evaluate
Npvo v bv vdd vdd pmos_lvt l=20n nfin=1 ; output stage, minimum
Nnvo v q2 wv vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Nnvr wv bv vss vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Nnvs bv rd vss vss nmos_lvt l=20n nfin=1 ; reset to v = 1, q2 stays high in reset
Npvi vb v vdd vdd pmos_lvt l=20n nfin=1 ; minimum
Nnvi vb v vss vss nmos_lvt l=20n nfin=1 ; minimum

* retime on the ring clock, div = nor(bu, bv, o3) sampled
* bu and bv are low only while q2 is high in the counter state u = v = 1, and o3 is low
* only in the first ring cycle after q2 rises, so div rises once every N ring cycles.
Npda xda bu vdd vdd pmos_lvt l=20n nfin=1 ; minimum
Npdb xdb bv xda vdd pmos_lvt l=20n nfin=1 ; minimum
Npdc xdc o3 xdb vdd pmos_lvt l=20n nfin=1 ; minimum
Npdd ad clk xdc vdd pmos_lvt l=20n nfin=1 ; clocked pull-up
Nnda ad bu vss vss nmos_lvt l=20n nfin=1 ; minimum
Nndb ad bv vss vss nmos_lvt l=20n nfin=1 ; minimum
Nndc ad o3 vss vss nmos_lvt l=20n nfin=1 ; minimum
* Entering reset parks the counter at u = v = 1, which would let one more edge through.
Nnds ad rst vss vss nmos_lvt l=20n nfin=1 ; minimum, beats the four stacked pull-ups
Npdp bd clk vdd vdd pmos_lvt l=20n nfin=1 ; precharge
Nndp bd ad zd vss nmos_lvt l=20n nfin=1 ; evaluate
Nndq zd clk vss vss nmos_lvt l=20n nfin=1 ; evaluate
Npdo div bd vdd vdd pmos_lvt l=20n nfin=2 ; drives the pfd input
Nndo div clk wd vss nmos_lvt l=20n nfin=2 ; drives the pfd input
Nndr wd bd vss vss nmos_lvt l=20n nfin=2 ; drives the pfd input

* buffer div for the logic
Npb1 divb div vdd vdd pmos_lvt l=20n nfin=1 ; minimum, adds little to the pfd's load on div
Nnb1 divb div vss vss nmos_lvt l=20n nfin=1 ; minimum, adds little to the pfd's load on div
Npb2 div_clk divb vdd vdd pmos_lvt l=20n nfin=2 ; drives a flip-flop clock pin and its wire
Nnb2 div_clk divb vss vss nmos_lvt l=20n nfin=2 ; drives a flip-flop clock pin and its wire

* wire loads
Cw_rd rd vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
Cw_clk clk vss {cwire}
Cw_x1a x1a vss {cwire}
Cw_x1b x1b vss {cwire}
Cw_x1c x1c vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_y1a y1a vss {cwire}
Cw_y1b y1b vss {cwire}
Cw_y1c y1c vss {cwire}
Cw_y1d y1d vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_z1 z1 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_w1 w1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_z2 z2 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_w2 w2 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_z3 z3 vss {cwire}
Cw_o3 o3 vss {cwire}
Cw_w3 w3 vss {cwire}
Cw_xua xua vss {cwire}
Cw_xub xub vss {cwire}
Cw_au au vss {cwire}
Cw_yu yu vss {cwire}
Cw_bu bu vss {cwire}
Cw_zu zu vss {cwire}
Cw_u u vss {cwire}
Cw_wu wu vss {cwire}
Cw_xv xv vss {cwire}
Cw_av av vss {cwire}
Cw_bv bv vss {cwire}
Cw_zv zv vss {cwire}
Cw_v v vss {cwire}
Cw_wv wv vss {cwire}
Cw_vb vb vss {cwire}
Cw_xda xda vss {cwire}
Cw_xdb xdb vss {cwire}
Cw_xdc xdc vss {cwire}
Cw_ad ad vss {cwire}
Cw_bd bd vss {cwire}
Cw_zd zd vss {cwire}
Cw_wd wd vss {cwire}
Cw_divb divb vss {cwire}
.ends
