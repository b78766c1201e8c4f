* reference buffer and sampling clocks
.subckt refbuf vdd vss en ref ref_clk ref_s ref_sb ref_d pulse

* always-on squarer
Nin_n rb ref vss vss nmos_lvt l=20n nfin=2 ; input stage, about 0.2 fF on ref
Nin_p rb ref vdd vdd pmos_lvt l=20n nfin=2 ; input stage
Nck_n ref_clk rb vss vss nmos_lvt l=20n nfin=2 ; drives ref_clk and the enable gate
Nck_p ref_clk rb vdd vdd pmos_lvt l=20n nfin=3 ; rising edge matched to the falling one

* enable gate, gb low while ref and en are high
Nga_n gb ref_clk ga vss nmos_lvt l=20n nfin=2 ; NAND input from ref_clk
Ngb_n ga en vss vss nmos_lvt l=20n nfin=2 ; NAND input from en
Nga_p gb ref_clk vdd vdd pmos_lvt l=20n nfin=1 ; NAND pull-up
Ngb_p gb en vdd vdd pmos_lvt l=20n nfin=1 ; NAND pull-up, holds gb high with en low
Ng_n g gb vss vss nmos_lvt l=20n nfin=4 ; rising with ref
Ng_p g gb vdd vdd pmos_lvt l=20n nfin=6 ; rising with ref

* sampling clock and its complement
Ns_n ref_s g vss vss nmos_lvt l=20n nfin=6 ; falling edge is the sampling instant
Ns_p ref_s g vdd vdd pmos_lvt l=20n nfin=6 ; drives the sampler's four switch gates
Nsb_n g vdd ref_sb vss nmos_lvt l=20n nfin=2 ; always-on pass gate, delay matched to Ns_n and Ns_p
Nsb_p g vss ref_sb vdd pmos_lvt l=20n nfin=2 ; always-on pass gate

* PFD reference
* The PFD pump's charge in lock moves with sub-picosecond skew between ref_d and div, so the
* delay stage has 4 fins (12.5 mV sigma) rather than 1. Cdelay sets the delay of ref_d after
* the fall of ref_s, about 2.7 ps per fF, and keeps the 49 ps at tt of the earlier trim to the
* crossing that the sampler held in the first loop run.
Nd1_n dd g vss vss nmos_lvt l=20n nfin=4 ; delay stage loaded by Cdelay
Nd1_p dd g vdd vdd pmos_lvt l=20n nfin=4 ; delay stage
Nd2_n ref_d dd vss vss nmos_lvt l=20n nfin=4 ; ref_d driver, matched to the delay stage
Nd2_p ref_d dd vdd vdd pmos_lvt l=20n nfin=4 ; ref_d driver
Cdelay dd vss {14f*cscale} ; ref_d 49 ps after the fall of ref_s at tt

* pulse start, once the held voltage and the pump have settled
* Each delay charges the gate of an inverter through a long transmission gate, whose conductance
* falls and rises over corners with that of the sampler's degeneration, so Tp moves against the
* pump's gm and gm x Tp holds. The rvt PMOS carries the rising edge, and rvt spreads most over
* corners. The inverter on each slow ramp is also its capacitor, 8 fins at 100 nm, because the
* threshold offset of a 1-fin inverter moved its trip by 40 to 95 ps on these ramps.
Na1_n a1 ref_s vss vss nmos_lvt l=20n nfin=1 ; drives the start delay, a1 rises with ref
Na1_p a1 ref_s vdd vdd pmos_lvt l=20n nfin=1 ; drives the start delay
Nrs_p a1 vss a2 vdd pmos_rvt l=745n nfin=1 ; start delay resistance, pulse about 500 ps after ref rises at tt
Nrs_n a1 vdd a2 vss nmos_lvt l=745n nfin=1 ; returns a2 to ground between pulses
Na3_n a3 a2 vss vss nmos_lvt l=100n nfin=8 ; squares the slow edge and loads it, 4 mV sigma
Na3_p a3 a2 vdd vdd pmos_lvt l=100n nfin=8 ; as Na3_n

* pulse end, Tp after its start
* The end delay starts from the fall of a3 rather than from ref_s, so its ramp spans Tp alone and
* the start delay's spread stays out of Tp.
Nb1_n b1 a3 vss vss nmos_lvt l=20n nfin=1 ; drives the end delay, b1 rises at the start of the pulse
Nb1_p b1 a3 vdd vdd pmos_lvt l=20n nfin=1 ; drives the end delay
Nrl_p b1 vss b2 vdd pmos_rvt l=395n nfin=1 ; end delay resistance, Tp about 250 ps at tt
Nrl_n b1 vdd b2 vss nmos_lvt l=395n nfin=1 ; returns b2 to ground between pulses
Nb3_n b3 b2 vss vss nmos_lvt l=100n nfin=8 ; squares the slow edge and loads it, 4 mV sigma
Nb3_p b3 b2 vdd vdd pmos_lvt l=100n nfin=8 ; as Nb3_n
Nb4_n b4 b3 vss vss nmos_lvt l=20n nfin=1 ; low until the end of the pulse
Nb4_p b4 b3 vdd vdd pmos_lvt l=20n nfin=1 ; low until the end of the pulse

* pulse, high while a3 and b4 are both low
Npa_n pulse a3 vss vss nmos_lvt l=20n nfin=1 ; NOR pull-down
Npb_n pulse b4 vss vss nmos_lvt l=20n nfin=1 ; NOR pull-down
Npa_p pm a3 vdd vdd pmos_lvt l=20n nfin=2 ; NOR pull-up
Npb_p pulse b4 pm vdd pmos_lvt l=20n nfin=2 ; NOR pull-up

* local wires
Cw_rb rb vss {cwire}
Cw_ga ga vss {cwire}
Cw_gb gb vss {cwire}
Cw_g g vss {cwire}
Cw_dd dd vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_pm pm vss {cwire}
.ends
