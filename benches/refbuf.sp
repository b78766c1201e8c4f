* refbuf delays and power
.include header.spice
.include cells.spice
.param en_level={vdd}

* reference through its source resistance
Vref refsrc vss pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
Rref refsrc ref 200

* supplies and the sampler as load
Vdd vdd vss {vdd}
Vss vss 0 0
Vbuf vdd vddbuf 0
Ven en vss {en_level}
Vhold hold vss 0
Iiss iss vss 44u
Vctrl vctrl vss 0.35
Vinp in_p vss 0.225
Vinn in_n vss 0.225

Xrefbuf vddbuf vss en ref ref_clk ref_s ref_sb ref_d pulse refbuf
Xsampler vdd vss in_p in_n ref_s ref_sb pulse iss hold vctrl sampler
Cclk ref_clk vss 2f
Cref_d ref_d vss 2f

.options method=trap
.tran 1p 13n 0 2p

* delays from the rise of ref at the pin
.meas tran t_ref when v(ref)='vdd/2' rise=3
.meas tran t_ref_fall when v(ref)='vdd/2' fall=3
.meas tran t_clk when v(ref_clk)='vdd/2' rise=3
.meas tran t_s when v(ref_s)='vdd/2' fall=3
.meas tran t_s_rise when v(ref_s)='vdd/2' rise=3
.meas tran t_sb when v(ref_sb)='vdd/2' rise=3
.meas tran t_d when v(ref_d)='vdd/2' rise=3
.meas tran t_p when v(pulse)='vdd/2' rise=3
.meas tran t_p_end when v(pulse)='vdd/2' fall=3
.meas tran ref_clk_ps param='(t_clk - t_ref)*1e12'
.meas tran ref_s_fall_ps param='(t_s - t_ref)*1e12'
.meas tran ref_s_rise_ps param='(t_s_rise - t_ref_fall)*1e12'
.meas tran ref_sb_ps param='(t_sb - t_ref)*1e12'
.meas tran ref_d_ps param='(t_d - t_ref)*1e12'
.meas tran ref_d_after_ref_s_ps param='(t_d - t_s)*1e12'
.meas tran pulse_ps param='(t_p - t_ref)*1e12'
.meas tran pulse_width_ps param='(t_p_end - t_p)*1e12'
* power
.meas tran i_buf avg i(vbuf) from=5n to=13n
.meas tran power_uw param='i_buf*vdd*1e6'
.end
