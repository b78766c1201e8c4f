# hyarin_ctrl constraints, in ps and fF

# Stop on a pattern that matches nothing, because an exception on no object is silently lost
proc matched {kind patterns} {
    set objects {}
    foreach pattern $patterns {
        set found [get_$kind -quiet $pattern]
        if {[llength $found] == 0} {
            error "constraint.sdc: no $kind matches $pattern"
        }
        lappend objects {*}$found
    }
    return $objects
}

# Clocks
create_clock -name ref_clk -period 4000 [get_ports ref_clk]

# Band search never runs the ring above RING_MAX_MHZ = 5500 MHz and N is at least 14, so div_clk
# stays at or below 5500 / 14 = 393 MHz.
create_clock -name div_clk -period 2545 [get_ports div_clk]

# cmp_clk leaves the gate as the comparator's clock, and nothing in the logic captures on it
create_generated_clock -name cmp_clk -source [get_ports ref_clk] -combinational \
    [get_ports cmp_clk]

# The count crosses from div_clk in Gray code, and every other signal between the two domains
# through a two-flop synchroniser
set_clock_groups -asynchronous -group {ref_clk cmp_clk} -group div_clk

# Clock jitter
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# Register port
# The host runs on ref_clk and may take 40 % of the cycle on each side of the port. It may
# launch on the same edge that the logic captures, so the least input delay is zero.
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock ref_clk -max 1600 $register_inputs
set_input_delay -clock ref_clk -min 0 $register_inputs

# Status pins, register read data and block controls
set registered_outputs {}
foreach port [all_outputs] {
    if {[get_full_name $port] ni {div_rst pfd_rst cmp_clk}} {
        lappend registered_outputs $port
    }
}
set_output_delay -clock ref_clk -max 1600 $registered_outputs
set_output_delay -clock ref_clk -min 0 $registered_outputs

# The divider's first edge is timed from the release of div_rst and pfd_rst, so both must change
# between 100 ps and 1 ns after the rising edge of ref_clk (4000 - 3000 ps late, 100 ps early).
set release_outputs [get_ports {div_rst pfd_rst}]
set_output_delay -clock ref_clk -max 3000 $release_outputs
set_output_delay -clock ref_clk -min -100 $release_outputs

# Asynchronous inputs
# rst_n is asserted asynchronously and released through the two-flop reset synchroniser, and
# standby, pe_large and cmp enter through the first flops of their synchroniser. The input delay
# only gives check_setup a clock on them, because the false paths below cut every path.
set_input_delay -clock ref_clk 0 [get_ports {rst_n standby pe_large cmp}]
set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports {standby pe_large cmp}] -to [matched pins {inputs_sync.meta*/D}]

# First flops of the synchronisers between the domains, and the Gray count's captures
set_false_path -to [matched pins {ref_check.into_div.meta*/D}]
set_false_path -to [matched pins {lost_sync.meta*/D}]
set_false_path -to [matched pins {divcount.fall_capture*/D divcount.rise_capture*/D}]

# ref_lost clears lock and sets loss_of_lock asynchronously, and each is released only while the
# flop's input already holds the value that it forces
set_false_path -from [matched cells {ref_check.lost*}] \
    -to [matched pins {lock$*/RESETN loss_of_lock$*/SETN loss_of_lock$*/RESETN}]
