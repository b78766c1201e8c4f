* sub-sampling phase detector
.subckt sampler vdd vss in_p in_n ref_s ref_sb pulse iss hold vctrl

* sampling switches
Nsw_pn in_p ref_s hp vss nmos_slvt l=20n nfin=8 ; track time constant near 2 ps on the hold capacitor
Nsw_pp in_p ref_sb hp vdd pmos_slvt l=20n nfin=8 ; pairs with Nsw_pn so the top of the swing also passes
Nsw_nn in_n ref_s hn vss nmos_slvt l=20n nfin=8 ; as Nsw_pn
Nsw_np in_n ref_sb hn vdd pmos_slvt l=20n nfin=8 ; as Nsw_pp
Chp hp vss {5f*cscale} ; kT/C under 1 mV rms with the pair's gate
Chn hn vss {5f*cscale} ; as Chp

* Dummy switches load the ring while the main ones hold, so p3 and n3 see the same
* capacitance in both halves of the reference cycle. Rdp and Rdn give the dummy nodes a DC
* path while both of their switches are off at time zero, and are slow enough (100 ns) to
* leave the cycle alone.
Ndm_pn in_p ref_sb dp vss nmos_slvt l=20n nfin=8 ; copy of Nsw_pn, on while it is off
Ndm_pp in_p ref_s dp vdd pmos_slvt l=20n nfin=8 ; copy of Nsw_pp
Ndm_nn in_n ref_sb dn vss nmos_slvt l=20n nfin=8 ; copy of Nsw_nn
Ndm_np in_n ref_s dn vdd pmos_slvt l=20n nfin=8 ; copy of Nsw_np
Cdp dp vss {5.03f*cscale} ; the ring's load at 4 GHz equal while tracking and holding
Cdn dn vss {5.03f*cscale} ; as Cdp
Rdp in_p dp {20meg*rscale} ; 100 ns with Cdp, far slower than the cycle
Rdn in_n dn {20meg*rscale} ; as Rdp

* second hold
* The pair's gates are connected to the hold nodes only while those hold, so the pump never
* follows the ring's full swing while the switches track. Its slow mirrors then start each
* pulse from the previous sample rather than from the ring's swing. Rgp and Rgn are DC paths.
Ngp_s hp ref_sb gp vss nmos_slvt l=20n nfin=2 ; on during hold, shares about a tenth of the held charge with the pair's gate
Ngn_s hn ref_sb gn vss nmos_slvt l=20n nfin=2 ; as Ngp_s
Rgp hp gp {20meg*rscale} ; as Rdp
Rgn hn gn {20meg*rscale} ; as Rdp

* tail mirror from iss
Niss iss iss vdd vdd pmos_lvt l=960n nfin=192 ; takes iss from the handover, reference of the 1:6 tails, long for their matching
Nhold vt hold vdd vdd pmos_lvt l=20n nfin=4 ; hold = 1 cuts both tails and the replica, about 10 mV drop when on
Nt1 s1 iss vt vdd pmos_lvt l=960n nfin=32 ; iss/6 per side, a third of iss in all, so the mirrors settle within the hold and the linear range covers the handover
Nt2 s2 iss vt vdd pmos_lvt l=960n nfin=32 ; as Nt1
Nrs x iss vt vdd pmos_lvt l=960n nfin=4 ; iss/48 into the replica, equal to what Nir1 and Nir2 sink
Noff d2 iss vt vdd pmos_lvt l=960n nfin=5 ; iss/38 into the load of Np2, cancels the zero that the switches' tracking lag leaves

* input pair
Np1 d1 gp s1 vdd pmos_rvt l=20n nfin=16 ; rvt lifts s1 and s2 so that the degeneration has room for its overdrive, 6 mV sigma
Np2 d2 gn s2 vdd pmos_rvt l=20n nfin=16 ; as Np1

* degeneration
* Ndeg and Ndeg_l are triode devices whose gate sits one replica gate voltage (Nb at iss/48) and
* iss/48 times Rdeg below the common mode of s1 and s2, so their overdrive, and with it the pump's
* gm, grows with iss. Nrs sources the replica current, so Rcm1 and Rcm2 only sense.
* Both sit above the replica's threshold (rvt and lvt against slvt), where their conductance
* rises with temperature. The rvt share rises faster and the lvt share slower, and the mix of the
* two holds the charge per cycle at 15 uA within 3 % of tt at ss_hot and ff_cold.
Ndeg s1 gd s2 vdd pmos_rvt l=1900n nfin=1 ; rvt share of the degeneration, about half of k at tt
Ndeg_l s1 gd s2 vdd pmos_lvt l=3800n nfin=1 ; lvt share, the other half of k at tt
Rcm1 s1 x {3meg*rscale} ; common-mode sense, under a tenth of Ndeg's conductance at 15 uA
Rcm2 s2 x {3meg*rscale} ; as Rcm1
Nb y y x vdd pmos_slvt l=3000n nfin=8 ; slvt replica, so the gate of Ndeg and Ndeg_l sits close to their threshold
Rdeg y gd {25k*rscale} ; adds 8 mV at 15 uA to the overdrive, growing with iss
Cgd gd vss {20f*cscale} ; holds Ndeg's gate over the cycle
Nir1 gd d1 ir1 vss nmos_slvt l=120n nfin=2 ; sinks iss/96, a sixteenth of its load's current
Nir2 gd d2 ir2 vss nmos_slvt l=120n nfin=2 ; as Nir1, the two halves cancel the signal

* loads and output mirrors
* The mirrors run in weak inversion, where a threshold offset moves the current most, so each
* has a source resistor of about 50 mV at 15 uA. More would take the pair's drain headroom at
* 30 uA. Their settling sets how much of the previous sample is left at the pulse start, so they
* run at iss/6 each with half the resistance, which keeps the same drop and halves the time.
Nl1 d1 d1 l1 vss nmos_slvt l=120n nfin=32 ; load of Np1, area of 8 fins at 480 nm with lower gate drive for the pair's headroom
Nl2 d2 d2 l2 vss nmos_slvt l=120n nfin=32 ; load of Np2
Nm1 pd d1 m1 vss nmos_slvt l=120n nfin=32 ; copies Np1 current to the PMOS mirror, sized as Nl1
Npd pd pd pdr vdd pmos_lvt l=320n nfin=8 ; diode of the sourcing mirror, 2.2 mV sigma
Npo so pd por vdd pmos_lvt l=320n nfin=8 ; sources Np1 current into vctrl
Nno si d2 no vss nmos_slvt l=120n nfin=32 ; sinks Np2 current from vctrl
Rl1 l1 vss {20k*rscale} ; 50 mV at 15 uA, cuts the mirror's threshold sensitivity by about 2.5
Rl2 l2 vss {20k*rscale} ; as Rl1
Rm1 m1 vss {20k*rscale} ; as Rl1
Rno no vss {20k*rscale} ; as Rl1
Rpd vdd pdr {20k*rscale} ; as Rl1, more costs compliance at vctrl 0.5 V
Rpo vdd por {20k*rscale} ; as Rpd
Rir1 ir1 vss {320k*rscale} ; sixteen times Rl1 for the 1:16 copy
Rir2 ir2 vss {320k*rscale} ; as Rir1

* pulse gating
Npi_n pulse_b pulse vss vss nmos_lvt l=20n nfin=1 ; pulse inverter
Npi_p pulse_b pulse vdd vdd pmos_lvt l=20n nfin=1 ; pulse inverter
Nos_p so pulse_b vctrl vdd pmos_lvt l=20n nfin=1 ; passes the sourced current during pulse
Nos_n si pulse vctrl vss nmos_lvt l=20n nfin=1 ; passes the sunk current during pulse

* local wires
Cw_hp hp vss {cwire}
Cw_hn hn vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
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
Cw_l1 l1 vss {cwire}
Cw_l2 l2 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_no no vss {cwire}
Cw_pdr pdr vss {cwire}
Cw_por por vss {cwire}
Cw_ir1 ir1 vss {cwire}
Cw_ir2 ir2 vss {cwire}
.ends
