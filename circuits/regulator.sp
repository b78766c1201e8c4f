* Ring supply regulator
.subckt regulator vdd vss vctrl vreg en ibias

* Bias and tail
Nbias ibias ibias vss vss nmos_lvt l=40n nfin=4 ; takes ireg (20 uA) from the bias block
Ntail tail ibias off vss nmos_lvt l=40n nfin=400 ; 100 x ireg, 2 mA at tt sets the pair's thermal noise under 3 nV/rtHz at ss_hot
Nen off en vss vss nmos_lvt l=20n nfin=400 ; tail switch, about 20 mV drop at 2 mA

* Error amplifier
Nin_fb d_fb fb tail vss nmos_slvt l=40n nfin=1920 ; weak inversion at 1 mA, large area keeps flicker under the thermal floor at 1 MHz
Nin_ref gate vctrl tail vss nmos_slvt l=40n nfin=1920 ; as Nin_fb
Nld_fb d_fb d_fb vdd vdd pmos_slvt l=20n nfin=240 ; mirror load, wide and short so its low Vsg leaves the pair drain headroom
Nld_ref gate d_fb vdd vdd pmos_slvt l=20n nfin=240 ; mirror load, as Nld_fb

* Pass device and power-down
Npass vreg gate vdd vdd pmos_slvt l=20n nfin=800 ; 3 mA at 0.1 V drop at ss_hot with the gate at 0.27 V
Noff gate en vdd vdd pmos_lvt l=20n nfin=4 ; holds the pass device off while en is low

* Compensation
Cc gate vdd {7p*cscale}

* Feedback divider
* The divider is compensated with capacitors so that its resistors add no noise
* above a few kilohertz. Both ratios are 4 to 1, so the gain is 1.25 at all frequencies.
Rtop vreg fb {2.5meg*rscale}
Rbot fb vss {10meg*rscale}
Ctop vreg fb {16p*cscale}
Cbot fb vss {4p*cscale}

* Wire load
Cw_tail tail vss {cwire}
Cw_off off vss {cwire}
Cw_d_fb d_fb vss {cwire}
Cw_gate gate vss {cwire}
Cw_fb fb vss {cwire}
.ends
