* phase-frequency detector
.subckt pfd vdd vss ref_d div up dn rst

* reference flip-flop
Npa1 upa ref_d vdd vdd pmos_rvt l=20n nfin=2 ; precharges x_up, rvt so that its leakage cannot lift a cleared x_up
Npa2 x_up reset upa vdd pmos_lvt l=20n nfin=2 ; opens the precharge during reset
Nna1 x_up reset vss vss nmos_lvt l=20n nfin=2 ; clears x_up within the reset pulse
Npa3 upb x_up vdd vdd pmos_lvt l=20n nfin=2 ; lifts upb on reset
Nna2 upb ref_d upm vss nmos_lvt l=20n nfin=2 ; pulls upb low on the ref_d edge
Nna3 upm x_up vss vss nmos_lvt l=20n nfin=2 ; armed by the precharged x_up
Rupm upm vss {10meg*rscale} ; DC path while Nna2 and Nna3 are both off
Npa4 up upb vdd vdd pmos_lvt l=20n nfin=3 ; drives the pump and handover gates
Nna4 up upb vss vss nmos_lvt l=20n nfin=2 ; drives the pump and handover gates

* divider flip-flop
Npb1 dnb_a div vdd vdd pmos_rvt l=20n nfin=2 ; precharges x_dn, rvt so that its leakage cannot lift a cleared x_dn
Npb2 x_dn reset dnb_a vdd pmos_lvt l=20n nfin=2 ; opens the precharge during reset
Nnb1 x_dn reset vss vss nmos_lvt l=20n nfin=2 ; clears x_dn within the reset pulse
Npb3 dnb x_dn vdd vdd pmos_lvt l=20n nfin=2 ; lifts dnb on reset
Nnb2 dnb div dnm vss nmos_lvt l=20n nfin=2 ; pulls dnb low on the div edge
Nnb3 dnm x_dn vss vss nmos_lvt l=20n nfin=2 ; armed by the precharged x_dn
Rdnm dnm vss {10meg*rscale} ; as Rupm
Npb4 dn dnb vdd vdd pmos_lvt l=20n nfin=3 ; drives the pump and handover gates
Nnb4 dn dnb vss vss nmos_lvt l=20n nfin=2 ; drives the pump and handover gates

* reset = rst or (up and dn), delayed
Npr1 rs_a up vdd vdd pmos_lvt l=20n nfin=1 ; AOI pull-up, up branch
Npr2 rs_a dn vdd vdd pmos_lvt l=20n nfin=1 ; AOI pull-up, dn branch
Npr3 reset_b rst rs_a vdd pmos_lvt l=20n nfin=1 ; AOI pull-up, rst in series
Nnr1 reset_b up rs_b vss nmos_lvt l=40n nfin=1 ; long channel slows the reset edge
Nnr2 rs_b dn vss vss nmos_lvt l=40n nfin=1 ; long channel slows the reset edge
Rrs_b rs_b vss {10meg*rscale} ; as Rupm
Nnr3 reset_b rst vss vss nmos_lvt l=20n nfin=1 ; rst holds reset regardless of the edges
Npr4 reset reset_b vdd vdd pmos_lvt l=40n nfin=1 ; delay stage, slow rising edge sets the reset width
Nnr4 reset reset_b vss vss nmos_lvt l=40n nfin=1 ; weak, its falling edge sets the reset width
Cdly reset vss {0.7f*cscale}

* wiring
Cw_upa upa vss {cwire}
Cw_x_up x_up vss {cwire}
Cw_upb upb vss {cwire}
Cw_upm upm vss {cwire}
Cw_dnb_a dnb_a vss {cwire}
Cw_x_dn x_dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_dnm dnm vss {cwire}
Cw_rs_a rs_a vss {cwire}
Cw_rs_b rs_b vss {cwire}
Cw_reset_b reset_b vss {cwire}
Cw_reset reset vss {cwire}
.ends pfd
