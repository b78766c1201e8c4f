* filter, behavioural
.subckt filter vdd vss vctrl c1 isolate
R1 vctrl inner {1.5k*rscale}
Sisolate inner c1 isolate vss filter_switch
C1 c1 vss {72p*cscale}
C2 vctrl vss {72p/30*cscale}
.model filter_switch sw(vt={vdd/2} vh=0 ron=1e12 roff=20)
.ends filter
