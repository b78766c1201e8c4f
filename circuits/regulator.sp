* Ring supply regulator
.subckt regulator vdd vss vctrl vreg en ibias

* Bias and tail
Nbias ibias ibias vss vss nmos_lvt l=40n nfin=4 ; takes ireg (20 uA) from the bias block
Ntail tail ibias off vss nmos_lvt l=40n nfin=60 ; 15 x ireg, 300 uA tail for the noise
Nen off en vss vss nmos_lvt l=20n nfin=60 ; tail switch, under 5 mV drop

* Error amplifier
Nin_fb d_fb fb tail vss nmos_slvt l=40n nfin=160 ; weak inversion at 150 uA so the pair works down to vctrl 0.25 V
Nin_ref gate vctrl tail vss nmos_slvt l=40n nfin=160 ; as Nin_fb, about 4 mS for low noise
Nld_fb d_fb d_fb vdd vdd pmos_lvt l=40n nfin=40 ; mirror load
Nld_ref gate d_fb vdd vdd pmos_lvt l=40n nfin=40 ; mirror load

* Pass device and power-down
Npass vreg gate vdd vdd pmos_slvt l=20n nfin=800 ; 3 mA at 0.1 V drop at ss_hot with the gate at 0.27 V
Noff gate en vdd vdd pmos_lvt l=20n nfin=4 ; holds the pass device off while en is low

* Compensation
Cc gate vdd {1.3p*cscale}

* Feedback divider
* The divider is compensated with capacitors so that its resistors add no noise
* above a few kilohertz. Both ratios are 4 to 1, so the gain is 1.25 at all frequencies.
Rtop vreg fb {2.5meg*rscale}
Rbot fb vss {10meg*rscale}
Ctop vreg fb {8p*cscale}
Cbot fb vss {2p*cscale}

* Wire load
Cw_tail tail vss {cwire}
Cw_off off vss {cwire}
Cw_d_fb d_fb vss {cwire}
Cw_gate gate vss {cwire}
Cw_fb fb vss {cwire}
.ends
