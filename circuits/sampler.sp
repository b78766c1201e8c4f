* sub-sampling phase detector
.subckt sampler vdd vss in_p in_n ref_s ref_sb pulse iss hold vctrl

* sampling switches
Nsw_pn in_p ref_s hp vss nmos_slvt l=20n nfin=8 ; track time constant near 2 ps on the hold capacitor
Nsw_pp in_p ref_sb hp vdd pmos_slvt l=20n nfin=8 ; pairs with Nsw_pn so the top of the swing also passes
Nsw_nn in_n ref_s hn vss nmos_slvt l=20n nfin=8 ; as Nsw_pn
Nsw_np in_n ref_sb hn vdd pmos_slvt l=20n nfin=8 ; as Nsw_pp
Chp hp vss {5f*cscale}
Chn hn vss {5f*cscale}

* Dummy switches load the ring while the main ones hold, so p3 and n3 see the same
* capacitance in both halves of the reference cycle.
Ndm_pn in_p ref_sb dp vss nmos_slvt l=20n nfin=8 ; copy of Nsw_pn, on while it is off
Ndm_pp in_p ref_s dp vdd pmos_slvt l=20n nfin=8 ; copy of Nsw_pp
Ndm_nn in_n ref_sb dn vss nmos_slvt l=20n nfin=8 ; copy of Nsw_nn
Ndm_np in_n ref_s dn vdd pmos_slvt l=20n nfin=8 ; copy of Nsw_np
Cdp dp vss {5.25f*cscale}
Cdn dn vss {5.25f*cscale}

* tail mirror from iss
Niss iss iss vdd vdd pmos_lvt l=320n nfin=64 ; takes iss from the handover, reference of the 1:8 tails, long for matching
Nhold vt hold vdd vdd pmos_lvt l=20n nfin=4 ; hold = 1 cuts both tails, about 10 mV drop when on
Nt1 s1 iss vt vdd pmos_lvt l=320n nfin=8 ; iss/8 per side, a quarter of iss in all, 2.2 mV sigma
Nt2 s2 iss vt vdd pmos_lvt l=320n nfin=8 ; as Nt1

* input pair
Np1 d1 hp s1 vdd pmos_slvt l=20n nfin=16 ; low threshold for a 0.15 to 0.28 V input common mode, 16 fins for 6 mV sigma
Np2 d2 hn s2 vdd pmos_slvt l=20n nfin=16 ; as Np1

* The degeneration is a triode device whose gate sits a threshold of Nb and iss/45 times
* (Rcm/2 + Rdeg) below the common mode of s1 and s2. Its conductance and so the pump's gm
* scale with iss, where a fixed resistor would hold gm near 1/R.
Ndeg s1 gd s2 vdd pmos_lvt l=60n nfin=2 ; triode, sets gm to about iss/3.3 per volt
Rcm1 s1 x {300k*rscale}
Rcm2 s2 x {300k*rscale}
Nb y y x vdd pmos_lvt l=20n nfin=16 ; replica of the threshold of Ndeg, its width sets how closely gm follows iss
Rdeg y gd {50k*rscale}
Cgd gd vss {20f*cscale}
Nir1 gd d1 vss vss nmos_slvt l=1200n nfin=1 ; sinks the replica current, about iss/45
Nir2 gd d2 vss vss nmos_slvt l=1200n nfin=1 ; as Nir1, the two halves cancel the signal

* loads and output mirrors
Nl1 d1 d1 vss vss nmos_slvt l=480n nfin=8 ; load of Np1, 1.8 mV sigma because its whole current reaches the output
Nl2 d2 d2 vss vss nmos_slvt l=480n nfin=8 ; load of Np2
Nm1 pd d1 vss vss nmos_slvt l=480n nfin=8 ; copies Np1 current to the PMOS mirror, sized as Nl1
Npd pd pd vdd vdd pmos_lvt l=320n nfin=8 ; diode of the sourcing mirror, 2.2 mV sigma
Npo so pd vdd vdd pmos_lvt l=320n nfin=8 ; sources Np1 current into vctrl
Nno si d2 vss vss nmos_slvt l=480n nfin=8 ; sinks Np2 current from vctrl

* pulse gating
Npi_n pulse_b pulse vss vss nmos_lvt l=20n nfin=1 ; pulse inverter
Npi_p pulse_b pulse vdd vdd pmos_lvt l=20n nfin=1 ; pulse inverter
Nos_p so pulse_b vctrl vdd pmos_lvt l=20n nfin=1 ; passes the sourced current during pulse
Nos_n si pulse vctrl vss nmos_lvt l=20n nfin=1 ; passes the sunk current during pulse

* local wires
Cw_hp hp vss {cwire}
Cw_hn hn vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_vt vt vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_gd gd vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_pd pd vss {cwire}
Cw_so so vss {cwire}
Cw_si si vss {cwire}
Cw_pulse_b pulse_b vss {cwire}
.ends
