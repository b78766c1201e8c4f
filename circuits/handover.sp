* soft handover of the steered current
.subckt handover vdd vss up dn itotal iss ipfd pe_large

* total current and steering pair
Nitot itotal itotal vss vss nmos_lvt l=40n nfin=6 ; diode for itotal, 2.5 uA a fin at the 15 uA nominal
Ntail tail itotal vss vss nmos_lvt l=40n nfin=6 ; tail equal to itotal
Nsss iss vref tail vss nmos_lvt l=20n nfin=24 ; sampler side, gate at the law's midpoint
Nspf ipfd vint tail vss nmos_lvt l=20n nfin=24 ; PFD side, driven by the integrator

* PMOS bias, about 5 uA a unit
Nbia pbias itotal vss vss nmos_lvt l=40n nfin=2 ; a third of itotal for the PMOS bias, 5 uA at the nominal
Npbia pbias pbias vdd vdd pmos_lvt l=40n nfin=2 ; PMOS bias diode

* XOR-gated charge current
Nchg xsrc pbias vdd vdd pmos_lvt l=40n nfin=18 ; 50 uA while up and dn differ
Nxa xa up_b xsrc vdd pmos_rvt l=20n nfin=4 ; up alone, first switch, rvt because it is the one open at rest and its leakage lifts vint when hot
Nxb vint dn xa vdd pmos_slvt l=20n nfin=2 ; up alone, second switch
Nxc xb dn_b xsrc vdd pmos_rvt l=20n nfin=4 ; dn alone, first switch, rvt for the same reason
Nxd vint up xb vdd pmos_slvt l=20n nfin=2 ; dn alone, second switch
Niu1 up_b up vdd vdd pmos_lvt l=20n nfin=2 ; up complement
Niu2 up_b up vss vss nmos_lvt l=20n nfin=1 ; up complement
Nid1 dn_b dn vdd vdd pmos_lvt l=20n nfin=2 ; dn complement
Nid2 dn_b dn vss vss nmos_lvt l=20n nfin=1 ; dn complement

* leaky integrator, 40 ns, returned to vb
Cint vint vss {40f*cscale}
Rleak vint vb {1meg*rscale}

* midpoint reference, 190 mV above vb; 40 mV of it offsets the pedestal that the switch nodes leave on vint each cycle
Nref vref pbias vdd vdd pmos_lvt l=40n nfin=2 ; 5.5 uA through Roff
Roff vref vb {35k*rscale}
Nvb vb vb vss vss nmos_lvt l=40n nfin=4 ; sets vb near 0.31 V

* pe_large comparator, a replica of the reference branch
Ncmpp pcx pbias vdd vdd pmos_lvt l=40n nfin=2 ; 5.5 uA load
Ncmpn pcx vint pcs vss nmos_lvt l=40n nfin=4 ; matches Nvb, trips at vint = vref
Rcmp pcs vss {35k*rscale}
Npe1 pe_large pcx vdd vdd pmos_lvt l=20n nfin=1 ; restores the flag to 0/vdd
Npe2 pe_large pcx vss vss nmos_lvt l=20n nfin=1 ; restores the flag to 0/vdd

* wiring
Cw_tail tail vss {cwire}
Cw_vref vref vss {cwire}
Cw_vint vint vss {cwire}
Cw_vb vb vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_xsrc xsrc vss {cwire}
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
Cw_up_b up_b vss {cwire}
Cw_dn_b dn_b vss {cwire}
Cw_pcx pcx vss {cwire}
Cw_pcs pcs vss {cwire}
.ends handover
