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
Nd1_n dd g vss vss nmos_lvt l=20n nfin=1 ; delay stage loaded by Cdelay
Nd1_p dd g vdd vdd pmos_lvt l=20n nfin=1 ; delay stage
Nd2_n ref_d dd vss vss nmos_lvt l=20n nfin=2 ; ref_d driver
Nd2_p ref_d dd vdd vdd pmos_lvt l=20n nfin=2 ; ref_d driver
* Cdelay sets the delay of ref_d after the fall of ref_s, about 7 ps per fF. It is trimmed so
* that the PFD's zero meets the crossing that the sampler holds in the loop run, 5 ps before ref_s
* falls at tt.
Cdelay dd vss {2.6f*cscale}

* pulse start, once the held voltage and the pump have settled
* Rstart and Rlong charge equal gate capacitances, so Tp, the difference of the two
* delays, follows rscale but not cscale.
Na1_n a1 g vss vss nmos_lvt l=20n nfin=1 ; drives the start RC
Na1_p a1 g vdd vdd pmos_lvt l=20n nfin=1 ; drives the start RC
Rstart a1 a2 {220k*rscale}
Nac_n vss a2 vss vss nmos_lvt l=100n nfin=8 ; gate capacitance of the start delay
Nac_p vdd a2 vdd vdd pmos_lvt l=100n nfin=8 ; gate capacitance, keeps it even over the swing
Na3_n a3 a2 vss vss nmos_lvt l=20n nfin=1 ; squares the slow edge
Na3_p a3 a2 vdd vdd pmos_lvt l=20n nfin=1 ; squares the slow edge
Na4_n a4 a3 vss vss nmos_lvt l=20n nfin=1 ; low from the start of the pulse
Na4_p a4 a3 vdd vdd pmos_lvt l=20n nfin=1 ; low from the start of the pulse

* pulse end, Tp after its start
Nb1_n b1 g vss vss nmos_lvt l=20n nfin=1 ; drives the end RC
Nb1_p b1 g vdd vdd pmos_lvt l=20n nfin=1 ; drives the end RC
Rlong b1 b2 {407k*rscale}
Ncap_n vss b2 vss vss nmos_lvt l=100n nfin=8 ; gate capacitance of the end delay
Ncap_p vdd b2 vdd vdd pmos_lvt l=100n nfin=8 ; gate capacitance, keeps it even over the swing
Nb3_n b3 b2 vss vss nmos_lvt l=20n nfin=1 ; squares the slow edge
Nb3_p b3 b2 vdd vdd pmos_lvt l=20n nfin=1 ; squares the slow edge

* pulse, high while a4 is low and b3 is still low
Npa_n pulse a4 vss vss nmos_lvt l=20n nfin=1 ; NOR pull-down
Npb_n pulse b3 vss vss nmos_lvt l=20n nfin=1 ; NOR pull-down
Npa_p pm a4 vdd vdd pmos_lvt l=20n nfin=2 ; NOR pull-up
Npb_p pulse b3 pm vdd pmos_lvt l=20n nfin=2 ; NOR pull-up

* local wires
Cw_rb rb vss {cwire}
Cw_ga ga vss {cwire}
Cw_gb gb vss {cwire}
Cw_g g vss {cwire}
Cw_dd dd vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_pm pm vss {cwire}
.ends
