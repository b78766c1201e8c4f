* refbuf, behavioural
* Edges follow ref's rising crossing: ref_s falls after beh_ds, pulse lasts beh_tp, ref_d after beh_dd.
.subckt refbuf vdd vss en ref ref_clk ref_s ref_sb ref_d pulse
Aref [ref] [ref_dig] refbuf_adc
Ainv ref_dig ref_bar refbuf_s
Asample ref_bar sample_dig refbuf_buffer_s
Apulse_on ref_dig pulse_on refbuf_pulse_on
Apulse_off ref_dig pulse_off refbuf_pulse_off
Apulse [pulse_on pulse_off] pulse_dig refbuf_and
Ad ref_dig d_dig refbuf_d
Aout [ref_dig sample_dig pulse_dig d_dig] [ref_clk ref_s pulse ref_d] refbuf_dac
Bsb ref_sb vss v = {vdd} - v(ref_s)
.model refbuf_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model refbuf_s d_inverter(rise_delay=1e-15 fall_delay=1e-15)
.model refbuf_buffer_s d_buffer(rise_delay={beh_ds} fall_delay={beh_ds})
.model refbuf_pulse_on d_buffer(rise_delay={beh_ds + 30p} fall_delay={beh_ds + 30p})
.model refbuf_pulse_off d_inverter(rise_delay={beh_ds + 30p + beh_tp} fall_delay={beh_ds + 30p + beh_tp})
.model refbuf_and d_and(rise_delay=1e-15 fall_delay=1e-15)
.model refbuf_d d_buffer(rise_delay={beh_dd} fall_delay={beh_dd})
.model refbuf_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends refbuf
