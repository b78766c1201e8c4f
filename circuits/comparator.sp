* clocked comparator of c1 against vdac
.subckt comparator vdd vss clk inp inn out

* StrongARM latch, precharged high while clk is low
Ntail tail clk vss vss nmos_lvt l=20n nfin=2 ; limits the pair current so the integration lasts 0.15 to 0.35 ns
Ninp xp inp tail vss nmos_slvt l=20n nfin=8 ; slvt keeps gm at 0.25 V common mode at ss_hot, 8 fins for gm/I
Ninn xn inn tail vss nmos_slvt l=20n nfin=8 ; matches Ninp
Nlatchp on op xp vss nmos_slvt l=20n nfin=2 ; slvt regenerates within 1.2 ns at 0.25 V input at ss_hot
Nlatchn op on xn vss nmos_slvt l=20n nfin=2 ; matches Nlatchp
Nloadp on op vdd vdd pmos_slvt l=20n nfin=2 ; slvt turns on early from the precharged level
Nloadn op on vdd vdd pmos_slvt l=20n nfin=2 ; matches Nloadp
Nprep on clk vdd vdd pmos_lvt l=20n nfin=2 ; precharges on and its 10 fF within 0.5 ns
Npren op clk vdd vdd pmos_lvt l=20n nfin=2 ; matches Nprep
* integration capacitors set the noise bandwidth
Cintp on vss {10f*cscale}
Cintn op vss {10f*cscale}

* set-reset output, on low sets out and op low clears it
Nset out on vdd vdd pmos_lvt l=20n nfin=3 ; overpowers the keeper's 40 nm NMOS
Nclear outb op vdd vdd pmos_lvt l=20n nfin=3 ; matches Nset
Nkeepn out outb vss vss nmos_lvt l=40n nfin=1 ; weak keeper
Nkeepp out outb vdd vdd pmos_lvt l=40n nfin=1 ; weak keeper
Nkeepbn outb out vss vss nmos_lvt l=40n nfin=1 ; weak keeper
Nkeepbp outb out vdd vdd pmos_lvt l=40n nfin=1 ; weak keeper

Cw_tail tail vss {cwire}
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_on on vss {cwire}
Cw_op op vss {cwire}
Cw_outb outb vss {cwire}
.ends comparator
