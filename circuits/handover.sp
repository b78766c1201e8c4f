* soft handover of the steered current
.subckt handover vdd vss up dn itotal iss ipfd pe_large

* total current
Nitot itotal itotal vss vss nmos_lvt l=80n nfin=96 ; diode for itotal, 0.08 to 0.5 uA a fin over 7.5 to 45 uA
Ntail tail itotal vss vss nmos_lvt l=80n nfin=96 ; tail equal to itotal, long and wide because its drain sits near 0.1 V

* local reference, on only while itotal flows
* The law is a ratio of currents and of resistors, so this current sets only the levels, and it
* does not follow the itotal code. Nlen opens its NMOS sources, so every mirror is off with the bias.
Rloc vdd lref {100k*rscale}
Nloc lref lref lsrc vss nmos_lvt l=40n nfin=4 ; about 4 uA at tt
Nlen lsrc itotal vss vss nmos_lvt l=20n nfin=48 ; switch driven by the itotal diode, wide for a small drop at 7.5 uA
Nlp pbias lref lsrc vss nmos_lvt l=40n nfin=4 ; copies the local current to the PMOS bias
Nppb pbias pbias vdd vdd pmos_lvt l=20n nfin=2 ; PMOS bias diode, 2 uA a fin

* XOR-gated charge current
* Each path is a PMOS switch driven by one complement and an NMOS switch driven by the other, so
* both gates come through matched inverters and the paths conduct for the error alone, without
* a race at either edge.
Nchg xsrc pbias vdd vdd pmos_lvt l=20n nfin=16 ; 8 x the local current, few fins because its drain charge lands on vint once a cycle
Nxa xa up_b xsrc vdd pmos_slvt l=20n nfin=4 ; up alone, on while up is high
Nxb vint dn_b xa vss nmos_slvt l=20n nfin=8 ; up alone, on while dn is low, wide because vint eats its gate drive
Nxc xb dn_b xsrc vdd pmos_slvt l=20n nfin=4 ; dn alone, on while dn is high
Nxd vint up_b xb vss nmos_slvt l=20n nfin=8 ; dn alone, on while up is low, wide for the same reason
Niu1 up_b up vdd vdd pmos_lvt l=20n nfin=2 ; up complement
Niu2 up_b up vss vss nmos_lvt l=20n nfin=2 ; up complement
Nid1 dn_b dn vdd vdd pmos_lvt l=20n nfin=2 ; dn complement, same as the up side
Nid2 dn_b dn vss vss nmos_lvt l=20n nfin=2 ; dn complement, same as the up side
* up also drives the replica's buffer, delay and nand, so dn gets the same gates. A faster fall
* of dn would let the up-alone path conduct at every reset, an error that the replica does not see.
Nddm1 dn_dummy dn vdd vdd pmos_lvt l=20n nfin=3 ; gate load matching Nbu1, Ndl1 and Nna1
Nddm2 dn_dummy dn vss vss nmos_lvt l=20n nfin=4 ; gate load matching Nbu2, Ndl2 and Nna3

* idle path
* While up and dn agree the charge current flows to an NMOS diode, so xsrc never rises to vdd and
* the middle switch nodes bring almost no charge to vint when they reconnect. With xsrc that low
* the open switches leak little into vint, so every switch can be slvt.
Nya ya up xsrc vdd pmos_slvt l=20n nfin=4 ; both low, first switch
Nyb dump dn ya vdd pmos_slvt l=20n nfin=4 ; both low, second switch
Nyc yc up_b xsrc vdd pmos_slvt l=20n nfin=4 ; both high, first switch
Nyd dump dn_b yc vdd pmos_slvt l=20n nfin=4 ; both high, second switch
Ndump dump dump vss vss nmos_lvt l=20n nfin=16 ; takes both idle currents near 0.3 V
* yc and yrc sit between two open switches at rest, so each gets a DC path for the operating point.
Ryc yc dump {10meg*rscale}

* leaky integrator, 40 ns
* Both integrators return to dsrc, so their levels follow the diodes under the control pair and
* the pair stays out of triode at small errors.
Cint vint vss {40f*cscale}
Rleak vint dsrc {1meg*rscale}

* replica pulse
* up_r is up two gates late, and upd rises two gates after up_r and falls with it, as dn does in
* lock. Every switch node of the replica then shares its charge as the main paths do, and the
* replica conducts for two gate delays. The rest of the midpoint is I*Rm against I*Rleak, which
* holds in picoseconds because the charge current and Rleak scale together.
Nbu1 up_m up vdd vdd pmos_lvt l=20n nfin=1 ; buffer for up_r, minimum
Nbu2 up_m up vss vss nmos_lvt l=20n nfin=1 ; buffer for up_r, minimum
Nbu3 up_r up_m vdd vdd pmos_lvt l=20n nfin=3 ; drives the replica like the PFD's up driver
Nbu4 up_r up_m vss vss nmos_lvt l=20n nfin=2 ; drives the replica like the PFD's up driver
Nbu5 up_rb up_r vdd vdd pmos_lvt l=20n nfin=2 ; as Niu1
Nbu6 up_rb up_r vss vss nmos_lvt l=20n nfin=2 ; as Niu2
Ndl1 dl1 up vdd vdd pmos_lvt l=20n nfin=1 ; delay, minimum
Ndl2 dl1 up vss vss nmos_lvt l=20n nfin=1 ; delay, minimum
Ndl3 up_del dl1 vdd vdd pmos_lvt l=20n nfin=1 ; delay, minimum
Ndl4 up_del dl1 vss vss nmos_lvt l=20n nfin=1 ; delay, minimum
Nna1 upd_n up vdd vdd pmos_lvt l=20n nfin=1 ; nand of up and its delayed copy
Nna2 upd_n up_del vdd vdd pmos_lvt l=20n nfin=1 ; nand of up and its delayed copy
Nna3 upd_n up nand_m vss nmos_lvt l=20n nfin=2 ; nand, up next to the output so the fall ends quickly
Nna4 nand_m up_del vss vss nmos_lvt l=20n nfin=2 ; nand
Nrv1 upd upd_n vdd vdd pmos_lvt l=20n nfin=3 ; drives the replica like the PFD's dn driver
Nrv2 upd upd_n vss vss nmos_lvt l=20n nfin=2 ; drives the replica like the PFD's dn driver
Nrv3 upd_b upd vdd vdd pmos_lvt l=20n nfin=2 ; as Nid1
Nrv4 upd_b upd vss vss nmos_lvt l=20n nfin=2 ; as Nid2

* replica integrator
Nchgr xsrcr pbias vdd vdd pmos_lvt l=20n nfin=16 ; same as Nchg
Nra xra up_rb xsrcr vdd pmos_slvt l=20n nfin=4 ; same as Nxa
Nrb vref upd_b xra vss nmos_slvt l=20n nfin=8 ; same as Nxb
Nrc xrb upd_b xsrcr vdd pmos_slvt l=20n nfin=4 ; same as Nxc
Nrd vref up_rb xrb vss nmos_slvt l=20n nfin=8 ; same as Nxd
Nrya yra up_r xsrcr vdd pmos_slvt l=20n nfin=4 ; same as Nya
Nryb dump upd yra vdd pmos_slvt l=20n nfin=4 ; same as Nyb
Nryc yrc up_rb xsrcr vdd pmos_slvt l=20n nfin=4 ; same as Nyc
Nryd dump upd_b yrc vdd pmos_slvt l=20n nfin=4 ; same as Nyd
Ryrc yrc dump {10meg*rscale}
Cref vref vss {40f*cscale}
Rleakr vref vm {1meg*rscale}

* midpoint offset
Nvm vm pbias vdd vdd pmos_lvt l=20n nfin=2 ; the local current, an eighth of the charge current
Rm vm dsrc {34k*rscale}

* control pair, degenerated
* Each side has its own tail and Rdeg joins the sources, so the degeneration costs no headroom at
* balance. Rdeg is small because vint's range under 0.665 V leaves room for little more than the
* pair's own width, so the law's width still follows kT/q in part.
Nct1 sa pbias vdd vdd pmos_lvt l=20n nfin=1 ; half the local current
Nct2 sb pbias vdd vdd pmos_lvt l=20n nfin=1 ; half the local current
Rdeg sa sb {3k*rscale}
Ncpa sa_d vint sa vdd pmos_slvt l=40n nfin=8 ; vint side, slvt for headroom under its tail
Ncpb sb_d vref sb vdd pmos_slvt l=40n nfin=8 ; vref side

* translinear split of itotal
* The two diodes and the steering pair run in weak inversion, so itotal splits in the ratio of
* the control pair's currents whatever itotal is. The pair is slvt against lvt diodes, which
* lifts its common source about 0.1 V above dsrc for the tail.
Ndss sa_d sa_d dsrc vss nmos_lvt l=20n nfin=16 ; diode for the sampler's share
Ndpf sb_d sb_d dsrc vss nmos_lvt l=20n nfin=16 ; diode for the PFD pump's share
Rdsrc dsrc vss {4k*rscale}
Nmss iss sa_d tail vss nmos_slvt l=20n nfin=192 ; sampler side, slvt and wide so the tail keeps 0.1 V at 45 uA
Nmpf ipfd sb_d tail vss nmos_slvt l=20n nfin=192 ; PFD side

* pe_large comparator
Ncmt cms pbias vdd vdd pmos_lvt l=20n nfin=1 ; 2 uA tail
Ncp1 cmo vint cms vdd pmos_slvt l=40n nfin=2 ; compares vint with vref
Ncp2 cmd vref cms vdd pmos_slvt l=40n nfin=2 ; compares vint with vref
Ncl1 cmd cmd vss vss nmos_lvt l=40n nfin=2 ; mirror load
Ncl2 cmo cmd vss vss nmos_lvt l=40n nfin=2 ; mirror load, cmo falls once vint passes vref
Npe1 pe_large cmo vdd vdd pmos_lvt l=20n nfin=1 ; restores the flag to 0/vdd
Npe2 pe_large cmo vss vss nmos_lvt l=20n nfin=1 ; restores the flag to 0/vdd

* wiring
Cw_tail tail vss {cwire}
Cw_lref lref vss {cwire}
Cw_lsrc lsrc vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_xsrc xsrc vss {cwire}
Cw_xa xa vss {cwire}
Cw_xb xb vss {cwire}
Cw_ya ya vss {cwire}
Cw_yc yc vss {cwire}
Cw_dump dump vss {cwire}
Cw_up_b up_b vss {cwire}
Cw_dn_b dn_b vss {cwire}
Cw_dn_dummy dn_dummy vss {cwire}
Cw_vint vint vss {cwire}
Cw_up_m up_m vss {cwire}
Cw_up_r up_r vss {cwire}
Cw_up_rb up_rb vss {cwire}
Cw_dl1 dl1 vss {cwire}
Cw_up_del up_del vss {cwire}
Cw_upd_n upd_n vss {cwire}
Cw_nand_m nand_m vss {cwire}
Cw_upd upd vss {cwire}
Cw_upd_b upd_b vss {cwire}
Cw_xsrcr xsrcr vss {cwire}
Cw_xra xra vss {cwire}
Cw_xrb xrb vss {cwire}
Cw_yra yra vss {cwire}
Cw_yrc yrc vss {cwire}
Cw_vref vref vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
Cw_sa_d sa_d vss {cwire}
Cw_sb_d sb_d vss {cwire}
Cw_dsrc dsrc vss {cwire}
Cw_vm vm vss {cwire}
Cw_cms cms vss {cwire}
Cw_cmo cmo vss {cwire}
Cw_cmd cmd vss {cwire}
.ends handover
