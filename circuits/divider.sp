* divider: ring clock restore, TSPC divide by 14 to 18, ring-retimed output
.subckt divider vdd vss vreg in_p in_n n0 n1 n2 n3 n4 rst div

* restore the ring swing
Cc_p in_p gp {8f*cscale}
Cc_n in_n gn {8f*cscale}
Rf_p ap gp {500k*rscale}
Rf_n an gn {500k*rscale}
Nmip ap gp vss vss nmos_lvt l=20n nfin=1 ; one fin keeps the ring node load near 0.4 fF
Npip ap gp vdd vdd pmos_lvt l=20n nfin=1 ; matches the nmos so the self-bias sits near vdd/2
Nmin an gn vss vss nmos_lvt l=20n nfin=1 ; same as the in_p side for equal ring loads
Npin an gn vdd vdd pmos_lvt l=20n nfin=1 ; same as the in_p side for equal ring loads
Npdp gp vdd vdd vdd pmos_lvt l=20n nfin=1 ; off, copies the outbuf enable device on gp
Npdn gn vdd vdd vdd pmos_lvt l=20n nfin=1 ; off, copies the outbuf enable device on gn
Nmck clk ap vss vss nmos_lvt l=20n nfin=2 ; drives ten clocked gates at the ring rate
Npck clk ap vdd vdd pmos_lvt l=20n nfin=2 ; drives ten clocked gates at the ring rate
Nmdm dm an vss vss nmos_lvt l=20n nfin=2 ; dummy load, equal Miller load on an
Npdm dm an vdd vdd pmos_lvt l=20n nfin=2 ; dummy load, equal Miller load on an

* prescaler by 4 or 5 on the ring clock
* o1 = nor(q2, o3 & mod, rst) sampled, o2 = !o1, o3 = !o2, q2 = !o2
Np1a x1a q2 vdd vdd pmos_lvt l=20n nfin=1 ; stage 1 pull-up, minimum
Np1b x1b o3 x1a vdd pmos_lvt l=20n nfin=1 ; stage 1 pull-up, minimum
Np1c x1b mod x1a vdd pmos_lvt l=20n nfin=1 ; stage 1 pull-up, minimum
Np1d x1c rst x1b vdd pmos_lvt l=20n nfin=1 ; stage 1 pull-up, minimum
Np1e a1 clk x1c vdd pmos_lvt l=20n nfin=1 ; clocked pull-up
Nn1a a1 q2 vss vss nmos_lvt l=20n nfin=1 ; stage 1 pull-down, minimum
Nn1b a1 rst vss vss nmos_lvt l=20n nfin=1 ; synchronous reset
Nn1c a1 o3 y1 vss nmos_lvt l=20n nfin=1 ; swallow branch
Nn1d y1 mod vss vss nmos_lvt l=20n nfin=1 ; swallow branch
Np1f b1 clk vdd vdd pmos_lvt l=20n nfin=1 ; precharge
Nn1e b1 a1 z1 vss nmos_lvt l=20n nfin=1 ; evaluate
Nn1f z1 clk vss vss nmos_lvt l=20n nfin=1 ; evaluate
Np1g o1 b1 vdd vdd pmos_lvt l=20n nfin=1 ; output stage, minimum
Nn1g o1 clk w1 vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Nn1h w1 b1 vss vss nmos_lvt l=20n nfin=1 ; output stage, minimum

Np2a x2 o1 vdd vdd pmos_lvt l=20n nfin=1 ; stage 1, minimum
Np2b a2 clk x2 vdd pmos_lvt l=20n nfin=1 ; clocked pull-up
Nn2a a2 o1 vss vss nmos_lvt l=20n nfin=1 ; stage 1, minimum
Np2f b2 clk vdd vdd pmos_lvt l=20n nfin=1 ; precharge
Nn2e b2 a2 z2 vss nmos_lvt l=20n nfin=1 ; evaluate
Nn2f z2 clk vss vss nmos_lvt l=20n nfin=1 ; evaluate
Np2g o2 b2 vdd vdd pmos_lvt l=20n nfin=1 ; output stage, minimum
Nn2g o2 clk w2 vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Nn2h w2 b2 vss vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Npq2 q2 o2 vdd vdd pmos_lvt l=20n nfin=2 ; also clocks the counter
Nnq2 q2 o2 vss vss nmos_lvt l=20n nfin=2 ; also clocks the counter

Np3a x3 o2 vdd vdd pmos_lvt l=20n nfin=1 ; stage 1, minimum
Np3b a3 clk x3 vdd pmos_lvt l=20n nfin=1 ; clocked pull-up
Nn3a a3 o2 vss vss nmos_lvt l=20n nfin=1 ; stage 1, minimum
Np3f b3 clk vdd vdd pmos_lvt l=20n nfin=1 ; precharge
Nn3e b3 a3 z3 vss nmos_lvt l=20n nfin=1 ; evaluate
Nn3f z3 clk vss vss nmos_lvt l=20n nfin=1 ; evaluate
Np3g o3 b3 vdd vdd pmos_lvt l=20n nfin=1 ; output stage, minimum
Nn3g o3 clk w3 vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Nn3h w3 b3 vss vss nmos_lvt l=20n nfin=1 ; output stage, minimum

* counter by 3 (n3 = 1) or 4 on q2
* c1 = nor(qc, c1 & n3) sampled, c2 = !c1, qc = !c2; rst clears c1 and c2 while q2 is low
Npc1a xc1a qc vdd vdd pmos_lvt l=20n nfin=1 ; stage 1 pull-up, minimum
Npc1b xc1b c1 xc1a vdd pmos_lvt l=20n nfin=1 ; stage 1 pull-up, minimum
Npc1c xc1b n3 xc1a vdd pmos_lvt l=20n nfin=1 ; stage 1 pull-up, minimum
Npc1d ac1 q2 xc1b vdd pmos_lvt l=20n nfin=1 ; clocked pull-up
Nnc1a ac1 qc vss vss nmos_lvt l=20n nfin=1 ; stage 1 pull-down, minimum
Nnc1b ac1 c1 yc1 vss nmos_lvt l=20n nfin=1 ; stage 1 pull-down, minimum
Nnc1c yc1 n3 vss vss nmos_lvt l=20n nfin=1 ; stage 1 pull-down, minimum
Npc1f bc1 q2 vdd vdd pmos_lvt l=20n nfin=1 ; precharge
Nnc1e bc1 ac1 zc1 vss nmos_lvt l=20n nfin=1 ; evaluate
Nnc1f zc1 q2 vss vss nmos_lvt l=20n nfin=1 ; evaluate
Npc1g c1 bc1 vdd vdd pmos_lvt l=20n nfin=1 ; output stage, minimum
Nnc1g c1 q2 wc1 vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Nnc1h wc1 bc1 vss vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Nnc1r c1 rst vss vss nmos_lvt l=20n nfin=1 ; reset, output stage is off while q2 is low

Npc2a xc2 c1 vdd vdd pmos_lvt l=20n nfin=1 ; stage 1, minimum
Npc2b ac2 q2 xc2 vdd pmos_lvt l=20n nfin=1 ; clocked pull-up
Nnc2a ac2 c1 vss vss nmos_lvt l=20n nfin=1 ; stage 1, minimum
Npc2f bc2 q2 vdd vdd pmos_lvt l=20n nfin=1 ; precharge
Nnc2e bc2 ac2 zc2 vss nmos_lvt l=20n nfin=1 ; evaluate
Nnc2f zc2 q2 vss vss nmos_lvt l=20n nfin=1 ; evaluate
Npc2g c2 bc2 vdd vdd pmos_lvt l=20n nfin=1 ; output stage, minimum
Nnc2g c2 q2 wc2 vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Nnc2h wc2 bc2 vss vss nmos_lvt l=20n nfin=1 ; output stage, minimum
Nnc2r c2 rst vss vss nmos_lvt l=20n nfin=1 ; reset, output stage is off while q2 is low
Npqc qc c2 vdd vdd pmos_lvt l=20n nfin=1 ; minimum
Nnqc qc c2 vss vss nmos_lvt l=20n nfin=1 ; minimum

* swallow control, mod = n1 & (n0 | c2) | n0 & c1 & c2
Npma xm n0 vdd vdd pmos_lvt l=20n nfin=1 ; static, one change per counter state
Npmb xm c1 vdd vdd pmos_lvt l=20n nfin=1 ; static
Npmc xm c2 vdd vdd pmos_lvt l=20n nfin=1 ; static
Npmd modb n1 xm vdd pmos_lvt l=20n nfin=1 ; static
Npme xm3 n0 xm vdd pmos_lvt l=20n nfin=1 ; static
Npmf modb c2 xm3 vdd pmos_lvt l=20n nfin=1 ; static
Nnma modb n1 ym1 vss nmos_lvt l=20n nfin=1 ; static
Nnmb ym1 n0 vss vss nmos_lvt l=20n nfin=1 ; static
Nnmc ym1 c2 vss vss nmos_lvt l=20n nfin=1 ; static
Nnmd modb n0 ym2 vss nmos_lvt l=20n nfin=1 ; static
Nnme ym2 c1 ym3 vss nmos_lvt l=20n nfin=1 ; static
Nnmf ym3 c2 vss vss nmos_lvt l=20n nfin=1 ; static
Npmi mod modb vdd vdd pmos_lvt l=20n nfin=1 ; minimum
Nnmi mod modb vss vss nmos_lvt l=20n nfin=1 ; minimum

* retime on the ring clock, div = nor(qc, rst) sampled
Npra xr1 qc vdd vdd pmos_lvt l=20n nfin=1 ; stage 1 pull-up, minimum
Nprb xr2 rst xr1 vdd pmos_lvt l=20n nfin=1 ; stage 1 pull-up, minimum
Nprc ar clk xr2 vdd pmos_lvt l=20n nfin=1 ; clocked pull-up
Nnra ar qc vss vss nmos_lvt l=20n nfin=1 ; stage 1 pull-down, minimum
Nnrb ar rst vss vss nmos_lvt l=20n nfin=1 ; synchronous reset
Nprf br clk vdd vdd pmos_lvt l=20n nfin=1 ; precharge
Nnre br ar zr vss nmos_lvt l=20n nfin=1 ; evaluate
Nnrf zr clk vss vss nmos_lvt l=20n nfin=1 ; evaluate
Nprg div br vdd vdd pmos_lvt l=20n nfin=2 ; drives the pfd input
Nnrg div clk wr vss nmos_lvt l=20n nfin=2 ; drives the pfd input
Nnrh wr br vss vss nmos_lvt l=20n nfin=2 ; drives the pfd input

* wire loads
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
Cw_clk clk vss {cwire}
Cw_dm dm vss {cwire}
Cw_x1a x1a vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_x1b x1b vss {cwire}
Cw_o3 o3 vss {cwire}
Cw_mod mod vss {cwire}
Cw_x1c x1c vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_z1 z1 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_w1 w1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_z2 z2 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_w2 w2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_z3 z3 vss {cwire}
Cw_w3 w3 vss {cwire}
Cw_xc1a xc1a vss {cwire}
Cw_qc qc vss {cwire}
Cw_xc1b xc1b vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_ac1 ac1 vss {cwire}
Cw_yc1 yc1 vss {cwire}
Cw_bc1 bc1 vss {cwire}
Cw_zc1 zc1 vss {cwire}
Cw_wc1 wc1 vss {cwire}
Cw_ac2 ac2 vss {cwire}
Cw_xc2 xc2 vss {cwire}
Cw_bc2 bc2 vss {cwire}
Cw_zc2 zc2 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_wc2 wc2 vss {cwire}
Cw_xm xm vss {cwire}
Cw_modb modb vss {cwire}
Cw_xm3 xm3 vss {cwire}
Cw_ym1 ym1 vss {cwire}
Cw_ym2 ym2 vss {cwire}
Cw_ym3 ym3 vss {cwire}
Cw_xr1 xr1 vss {cwire}
Cw_xr2 xr2 vss {cwire}
Cw_ar ar vss {cwire}
Cw_br br vss {cwire}
Cw_zr zr vss {cwire}
Cw_wr wr vss {cwire}
.ends
