* loop filter with standby isolation of C1
.subckt filter vdd vss vctrl c1 isolate
R1 vctrl inner {1.5k*rscale}
Nisolate inner isolate c1 vdd pmos_lvt l=20n nfin=440 ; under 5 % of R1 for c1 at 0.30 V and above, gate at vdd in standby holds it 0.2 V past off
C1 c1 vss {72p*cscale}
C2 vctrl vss {72p/30*cscale}
Cw_inner inner vss {cwire}
.ends filter
