* divider, behavioural
* Counts rising crossings of in_p through in_n, and lags its crossing by beh_ddiv. The count starts at
* beh_icount, which sets how many ring cycles after release the first edge comes.
* The release passes a latch that is open only while the ring clock is low, because a release in the
* clock's high half would otherwise count an extra edge.
.subckt divider vdd vss vreg in_p in_n n0 n1 n2 n3 n4 rst div div_clk
Bin diff vss v = v(in_p) - v(in_n)
Rin diff vss 1meg
Aclock [diff] [ring_clock] divider_adc
Areset [rst] [reset] divider_reset
Anot reset running divider_not
Alow ring_clock ring_low divider_not
Alatch running ring_low null null enabled null divider_latch
Agate [ring_clock enabled] clock divider_gate
Acount clock count divider_count
Aout [count] [div_raw] divider_dac
Rout div_raw div 1k
Cout div vss 1f
Rclk div_raw div_clk 1k
Cclk div_clk vss 1f
.model divider_adc adc_bridge(in_low=0 in_high=0 rise_delay=1e-15 fall_delay=1e-15)
.model divider_reset adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15)
.model divider_not d_inverter(rise_delay=1e-15 fall_delay=1e-15)
.model divider_latch d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model divider_gate d_and(rise_delay=1e-15 fall_delay=1e-15 input_load=0)
.model divider_count d_fdiv(div_factor={beh_n} high_cycles={floor(beh_n/2)} i_count={beh_icount} rise_delay={beh_ddiv} fall_delay={beh_ddiv})
.model divider_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends divider
