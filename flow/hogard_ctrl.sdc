# hogard_ctrl constraints

# Clocks
# clk_fb and clk_mon take the VCO's top at ff (3.6 GHz) with a little margin, clk_half the
# reference's top halved, and pclk the host rate stated in the datasheet.
create_clock -name clk_half -period 12.5 [get_ports clk_half]
create_clock -name clk_fb -period 5.5 [get_ports clk_fb]
create_clock -name clk_mon -period 8.8 [get_ports clk_mon]
create_clock -name pclk -period 20.0 [get_ports pclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate every cell and wire by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Clock domains
# The four clocks come from unrelated sources. -allow_paths keeps the crossings timed, so that
# the bounds below hold them.
set_clock_groups -asynchronous -allow_paths \
    -group clk_half -group clk_fb -group clk_mon -group pclk

# Crossings
# Every crossing ends on a synchroniser's first stage or on a register that a handshake holds
# still. Each is bounded by the shorter of its two periods, which keeps a Gray count to one
# moving bit at its sampler, and has no hold check.
foreach launch {clk_half clk_fb clk_mon pclk} {
    foreach capture {clk_half clk_fb clk_mon pclk} {
        if {$launch eq $capture} {
            continue
        }
        set launch_period [get_property [get_clocks $launch] period]
        set capture_period [get_property [get_clocks $capture] period]
        set bound [expr {min($launch_period, $capture_period)}]
        set_max_delay $bound -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture]
        set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
    }
}

# ILFD cycle samplers
# fb_state moves with the ILFD edges that also clock clk_fb, so it is launched by clk_fb here.
# The sampler takes fb_state and the clk_fb counts on one edge and trusts the count that fb_state
# marks as still, so a count must reach it less than one ILFD cycle (1.51 ns at the slow corner's
# top frequency) after the fb_state edge that goes with it. Each path is held to 1.2 ns, setup
# included, which leaves room in that cycle for the clk_fb tree's own latency.
set_input_delay -clock clk_fb 0.0 [get_ports {fb_state[*]}]
set_max_delay 1.2 -ignore_clock_latency -from [get_clocks clk_fb] -to [get_clocks {clk_half clk_mon}]

# Asynchronous inputs
# cp_hold and dcm_out come from the PFD and the duty comparator, and por_n resets every domain
# at once. Each enters through a synchroniser and is only bounded.
set asynchronous_inputs [get_ports {cp_hold dcm_out por_n}]
set_input_delay -clock clk_half 0.0 $asynchronous_inputs
set_max_delay 5.0 -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Host port
set apb_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock pclk -max 6.0 $apb_inputs
set_input_delay -clock pclk -min 0.0 $apb_inputs
set_output_delay -clock pclk -max 6.0 [get_ports {prdata[*] pready}]
set_output_delay -clock pclk -min 0.0 [get_ports {prdata[*] pready}]

# lock and irq are read by the host without a clock, through its own synchronisers.
set_max_delay 5.0 -to [get_ports {lock irq}]

# Analog controls
# The codes, the tap selects and the monitor strobe are launched by clk_half and must settle
# within half its period at the analog blocks' pins.
set analog_outputs [get_ports {en band[*] ilfd_code[*] icp_code[*] vctrl_force vctrl_sel[*] mon_en
                               dcm_en dcm_tap[*] dcm_chop dcm_clk}]
set_output_delay -clock clk_half -max 6.25 $analog_outputs
set_output_delay -clock clk_half -min 0.0 $analog_outputs
