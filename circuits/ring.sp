* Regulated three-stage pseudo-differential ring
.subckt ring vdd vreg vss band0 band1 band2 band3 p1 n1 p2 n2 p3 n3

* Main inverters
Nn_p1 p1 p3 vss vss nmos_slvt l=40n nfin=120 ; about 4 GHz at vreg 0.42 V into 150 fF, 2l for flicker
Np_p1 p1 p3 vreg vreg pmos_slvt l=40n nfin=180 ; 1.5 x the nmos for equal edges
Nn_n1 n1 n3 vss vss nmos_slvt l=40n nfin=120 ; as Nn_p1
Np_n1 n1 n3 vreg vreg pmos_slvt l=40n nfin=180 ; as Np_p1
Nn_p2 p2 p1 vss vss nmos_slvt l=40n nfin=120 ; as Nn_p1
Np_p2 p2 p1 vreg vreg pmos_slvt l=40n nfin=180 ; as Np_p1
Nn_n2 n2 n1 vss vss nmos_slvt l=40n nfin=120 ; as Nn_p1
Np_n2 n2 n1 vreg vreg pmos_slvt l=40n nfin=180 ; as Np_p1
Nn_p3 p3 p2 vss vss nmos_slvt l=40n nfin=120 ; as Nn_p1
Np_p3 p3 p2 vreg vreg pmos_slvt l=40n nfin=180 ; as Np_p1
Nn_n3 n3 n2 vss vss nmos_slvt l=40n nfin=120 ; as Nn_p1
Np_n3 n3 n2 vreg vreg pmos_slvt l=40n nfin=180 ; as Np_p1

* Cross-coupled latches
Nln_p1 p1 n1 vss vss nmos_slvt l=40n nfin=36 ; 0.3 of the main inverter keeps the halves in antiphase
Nlp_p1 p1 n1 vreg vreg pmos_slvt l=40n nfin=54 ; 0.3 of the main inverter
Nln_n1 n1 p1 vss vss nmos_slvt l=40n nfin=36 ; as Nln_p1
Nlp_n1 n1 p1 vreg vreg pmos_slvt l=40n nfin=54 ; as Nlp_p1
Nln_p2 p2 n2 vss vss nmos_slvt l=40n nfin=36 ; as Nln_p1
Nlp_p2 p2 n2 vreg vreg pmos_slvt l=40n nfin=54 ; as Nlp_p1
Nln_n2 n2 p2 vss vss nmos_slvt l=40n nfin=36 ; as Nln_p1
Nlp_n2 n2 p2 vreg vreg pmos_slvt l=40n nfin=54 ; as Nlp_p1
Nln_p3 p3 n3 vss vss nmos_slvt l=40n nfin=36 ; as Nln_p1
Nlp_p3 p3 n3 vreg vreg pmos_slvt l=40n nfin=54 ; as Nlp_p1
Nln_n3 n3 p3 vss vss nmos_slvt l=40n nfin=36 ; as Nln_p1
Nlp_n3 n3 p3 vreg vreg pmos_slvt l=40n nfin=54 ; as Nlp_p1

* Fixed node load
Cf_p1 p1 vss {80f*cscale}
Cf_n1 n1 vss {80f*cscale}
Cf_p2 p2 vss {80f*cscale}
Cf_n2 n2 vss {80f*cscale}
Cf_p3 p3 vss {80f*cscale}
Cf_n3 n3 vss {80f*cscale}

* Band capacitors
* Each bit puts a capacitor pair between the two halves of a stage. The pmos switch
* conducts while its band bit is low, so the frequency rises with the code. The plates
* rest at vdd through a high resistance, which keeps the switch fully on.

* Band bit 0
Cb_bp1_0 p1 bp1_0 {10f*cscale}
Cb_bn1_0 n1 bn1_0 {10f*cscale}
Ns_1_0 bp1_0 band0 bn1_0 vdd pmos_rvt l=20n nfin=4 ; about 1.8 kOhm, 7 ps with the 10 fF unit
Rb_bp1_0 bp1_0 vdd {200k*rscale}
Rb_bn1_0 bn1_0 vdd {200k*rscale}
Cw_bp1_0 bp1_0 vss {cwire}
Cw_bn1_0 bn1_0 vss {cwire}
Cb_bp2_0 p2 bp2_0 {10f*cscale}
Cb_bn2_0 n2 bn2_0 {10f*cscale}
Ns_2_0 bp2_0 band0 bn2_0 vdd pmos_rvt l=20n nfin=4 ; about 1.8 kOhm, 7 ps with the 10 fF unit
Rb_bp2_0 bp2_0 vdd {200k*rscale}
Rb_bn2_0 bn2_0 vdd {200k*rscale}
Cw_bp2_0 bp2_0 vss {cwire}
Cw_bn2_0 bn2_0 vss {cwire}
Cb_bp3_0 p3 bp3_0 {10f*cscale}
Cb_bn3_0 n3 bn3_0 {10f*cscale}
Ns_3_0 bp3_0 band0 bn3_0 vdd pmos_rvt l=20n nfin=4 ; about 1.8 kOhm, 7 ps with the 10 fF unit
Rb_bp3_0 bp3_0 vdd {200k*rscale}
Rb_bn3_0 bn3_0 vdd {200k*rscale}
Cw_bp3_0 bp3_0 vss {cwire}
Cw_bn3_0 bn3_0 vss {cwire}

* Band bit 1
Cb_bp1_1 p1 bp1_1 {20f*cscale}
Cb_bn1_1 n1 bn1_1 {20f*cscale}
Ns_1_1 bp1_1 band1 bn1_1 vdd pmos_rvt l=20n nfin=8 ; scaled with the capacitor, as Ns_1_0
Rb_bp1_1 bp1_1 vdd {200k*rscale}
Rb_bn1_1 bn1_1 vdd {200k*rscale}
Cw_bp1_1 bp1_1 vss {cwire}
Cw_bn1_1 bn1_1 vss {cwire}
Cb_bp2_1 p2 bp2_1 {20f*cscale}
Cb_bn2_1 n2 bn2_1 {20f*cscale}
Ns_2_1 bp2_1 band1 bn2_1 vdd pmos_rvt l=20n nfin=8 ; scaled with the capacitor, as Ns_1_0
Rb_bp2_1 bp2_1 vdd {200k*rscale}
Rb_bn2_1 bn2_1 vdd {200k*rscale}
Cw_bp2_1 bp2_1 vss {cwire}
Cw_bn2_1 bn2_1 vss {cwire}
Cb_bp3_1 p3 bp3_1 {20f*cscale}
Cb_bn3_1 n3 bn3_1 {20f*cscale}
Ns_3_1 bp3_1 band1 bn3_1 vdd pmos_rvt l=20n nfin=8 ; scaled with the capacitor, as Ns_1_0
Rb_bp3_1 bp3_1 vdd {200k*rscale}
Rb_bn3_1 bn3_1 vdd {200k*rscale}
Cw_bp3_1 bp3_1 vss {cwire}
Cw_bn3_1 bn3_1 vss {cwire}

* Band bit 2
Cb_bp1_2 p1 bp1_2 {40f*cscale}
Cb_bn1_2 n1 bn1_2 {40f*cscale}
Ns_1_2 bp1_2 band2 bn1_2 vdd pmos_rvt l=20n nfin=16 ; scaled with the capacitor, as Ns_1_0
Rb_bp1_2 bp1_2 vdd {200k*rscale}
Rb_bn1_2 bn1_2 vdd {200k*rscale}
Cw_bp1_2 bp1_2 vss {cwire}
Cw_bn1_2 bn1_2 vss {cwire}
Cb_bp2_2 p2 bp2_2 {40f*cscale}
Cb_bn2_2 n2 bn2_2 {40f*cscale}
Ns_2_2 bp2_2 band2 bn2_2 vdd pmos_rvt l=20n nfin=16 ; scaled with the capacitor, as Ns_1_0
Rb_bp2_2 bp2_2 vdd {200k*rscale}
Rb_bn2_2 bn2_2 vdd {200k*rscale}
Cw_bp2_2 bp2_2 vss {cwire}
Cw_bn2_2 bn2_2 vss {cwire}
Cb_bp3_2 p3 bp3_2 {40f*cscale}
Cb_bn3_2 n3 bn3_2 {40f*cscale}
Ns_3_2 bp3_2 band2 bn3_2 vdd pmos_rvt l=20n nfin=16 ; scaled with the capacitor, as Ns_1_0
Rb_bp3_2 bp3_2 vdd {200k*rscale}
Rb_bn3_2 bn3_2 vdd {200k*rscale}
Cw_bp3_2 bp3_2 vss {cwire}
Cw_bn3_2 bn3_2 vss {cwire}

* Band bit 3
Cb_bp1_3 p1 bp1_3 {80f*cscale}
Cb_bn1_3 n1 bn1_3 {80f*cscale}
Ns_1_3 bp1_3 band3 bn1_3 vdd pmos_rvt l=20n nfin=32 ; scaled with the capacitor, as Ns_1_0
Rb_bp1_3 bp1_3 vdd {200k*rscale}
Rb_bn1_3 bn1_3 vdd {200k*rscale}
Cw_bp1_3 bp1_3 vss {cwire}
Cw_bn1_3 bn1_3 vss {cwire}
Cb_bp2_3 p2 bp2_3 {80f*cscale}
Cb_bn2_3 n2 bn2_3 {80f*cscale}
Ns_2_3 bp2_3 band3 bn2_3 vdd pmos_rvt l=20n nfin=32 ; scaled with the capacitor, as Ns_1_0
Rb_bp2_3 bp2_3 vdd {200k*rscale}
Rb_bn2_3 bn2_3 vdd {200k*rscale}
Cw_bp2_3 bp2_3 vss {cwire}
Cw_bn2_3 bn2_3 vss {cwire}
Cb_bp3_3 p3 bp3_3 {80f*cscale}
Cb_bn3_3 n3 bn3_3 {80f*cscale}
Ns_3_3 bp3_3 band3 bn3_3 vdd pmos_rvt l=20n nfin=32 ; scaled with the capacitor, as Ns_1_0
Rb_bp3_3 bp3_3 vdd {200k*rscale}
Rb_bn3_3 bn3_3 vdd {200k*rscale}
Cw_bp3_3 bp3_3 vss {cwire}
Cw_bn3_3 bn3_3 vss {cwire}
.ends
