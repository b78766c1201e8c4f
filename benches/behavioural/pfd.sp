* pfd, behavioural
.subckt pfd vdd vss ref_d div up dn rst
Aclocks [ref_d div rst] [ref_dig div_dig rst_dig] pfd_adc
Aup high ref_dig nothing clear up_dig up_bar pfd_flop
Adn high div_dig nothing clear dn_dig dn_bar pfd_flop
Aboth [up_dig dn_dig] both pfd_and
Aclear [both rst_dig] clear pfd_or
Ahigh high pfd_one
Anothing nothing pfd_zero
Aout [up_dig dn_dig] [up dn] pfd_dac
.model pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model pfd_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p)
.model pfd_and d_and(rise_delay={beh_reset} fall_delay=5p)
.model pfd_or d_or(rise_delay=1e-15 fall_delay=1e-15)
.model pfd_one d_pullup
.model pfd_zero d_pulldown
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends pfd
