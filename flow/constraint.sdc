# Controller timing: the reference clock domain and the divided-clock domain
current_design pll_ctrl

set ref_period 20.0

# Clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

# fb is timed at the fastest divided clock the band search can meet, 2.2 GHz (the speed div2 is
# checked at, above every band) over the smallest N of 10.
create_clock -name fb -period 4.5 [get_ports fb]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Every crossing between the two domains goes through Gray code and two-flop synchronizers,
# and the watchdog terms of en, lock and lol act without the reference by design.
set_clock_groups -asynchronous -group clk_ref -group fb

# Derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Reset
# rst_n only clears the two reset synchronizers, whose release is timed from their second stage.
# It gets a delay only so that check_setup finds every input constrained.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# lockwin outputs
# early and late change only between the reference edge and 2 ns after it.
set_input_delay -clock clk_ref -max 2.0 [get_ports {early late}]
set_input_delay -clock clk_ref -min 0.5 [get_ports {early late}]

# Latched comparator outputs
# vi_window and dcm_comp decide a few ns after the wclk and dclk edges that our own registers
# raise, and latch the answer until it is read on the next reference edge. Half the period is
# their budget, from the reference edge through our clock output to their decision.
set_input_delay -clock clk_ref -max [expr {0.5 * $ref_period}] [get_ports {vi_hi vi_lo dout}]
set_input_delay -clock clk_ref -min 0.5 [get_ports {vi_hi vi_lo dout}]

# Ramp end flag
# at_rail moves over milliseconds with no timing to the reference and only meets the first flop
# of a two-flop synchronizer. We place its edge in the middle of the cycle, which times that flop
# for setup and hold alike, and leave the edge's real place to the synchronizer.
set_input_delay -clock clk_ref [expr {0.5 * $ref_period}] [get_ports at_rail]

# Register port
# The host drives and samples it on the same reference, and gets 30% of the period each way.
set register_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock clk_ref -max [expr {0.3 * $ref_period}] $register_inputs
set_input_delay -clock clk_ref -min 0.5 $register_inputs
set_output_delay -clock clk_ref -max [expr {0.3 * $ref_period}] [get_ports {rdata[*]}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {rdata[*]}]

# Analog controls
# The blocks take these as levels, and each must settle in the first half of the reference
# cycle, ahead of the next edge at the PFD and the comparators.
set analog_outputs [get_ports {therm[*] slew[*] dir icp_p[*] icp_i[*] nsel[*] en hold cal dac[*] dclk wclk lock lol}]
set_output_delay -clock clk_ref -max [expr {0.5 * $ref_period}] $analog_outputs
set_output_delay -clock clk_ref -min 0.0 $analog_outputs
