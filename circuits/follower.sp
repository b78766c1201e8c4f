* Standby follower from c1 to vctrl
.subckt follower vdd vss en c1 vctrl

* switch drive
Nienp en_b en vdd vdd pmos_lvt l=20n nfin=1 ; en complement, a gate load only
Nienn en_b en vss vss nmos_lvt l=20n nfin=1 ; en complement

* own bias, always on
* The bias block is off in standby, so the follower takes its current from a resistor into a
* diode of its own. It runs in lock too, so its output already sits at c1 when en rises.
Rbias vdd bn {400k*rscale} ; sets about 1 uA, a few uA in all with the tail and the output stage
Nbdio bn bn vss vss nmos_lvt l=80n nfin=2 ; diode, about 1 uA at tt

* input stage
* The pair sees c1 on a gate only, and its size sets the offset over mismatch.
Ntail tail bn vss vss nmos_lvt l=80n nfin=2 ; 1 uA tail, a copy of the diode
Ninp d2 c1 tail vss nmos_slvt l=1280n nfin=64 ; c1 side, slvt for inputs down to 0.2 V, long for 2 to 2.6 mV of offset at 3 sigma and well above slvt's leakage at 125 C
Ninn d1 out tail vss nmos_slvt l=1280n nfin=64 ; feedback side, matched to Ninp
Nld1 d1 d1 vdd vdd pmos_slvt l=1280n nfin=64 ; mirror load, slvt leaves the pair headroom for inputs up to 0.46 V, as large as the pair because it adds as much offset
Nld2 d2 d1 vdd vdd pmos_slvt l=1280n nfin=64 ; mirror load

* output stage
* Nout and Nsink are ratioed to the loads and the tail, so the stage adds no systematic offset
* when d2 sits at d1's level. The loop closes on out, ahead of the switch.
Nout out d2 vdd vdd pmos_slvt l=1280n nfin=256 ; 2 uA, four times a load device
Nsink out bn vss vss nmos_lvt l=80n nfin=4 ; 2 uA, twice the tail
Cc d2 out {4p*cscale} ; four times the 1 pF that a light load needs, so the loop keeps its margin with C2 on the switch (under 0.15 mV of overshoot from a 1 mV start)

* output switch
* While en is low both terminals sit at c1 within the offset and the gate is at vdd, at least
* 0.24 V past off. An NMOS beside it would add its drain leakage with the gate at vss (2 pA at
* 0.46 V), so the switch is a PMOS alone.
Nsw vctrl en_b out vdd pmos_slvt l=20n nfin=2 ; slvt for drive with c1 down to 0.2 V, two fins give 20 uV for 1 nA drawn from vctrl at c1 = 0.2 V, tt

* wiring
Cw_en_b en_b vss {cwire}
Cw_bn bn vss {cwire}
Cw_tail tail vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_out out vss {cwire}
.ends follower
