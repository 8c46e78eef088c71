# hogard_ctrl power on the routed layout

set results $::env(RESULTS_DIR)
set report [file join $::env(REPORTS_DIR) 6_power.rpt]

# Load the typical corner and the extracted wires
read_liberty $::env(TYPICAL_LIB_FILE)
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]

# Set every clock to its rate in lock at a 160 MHz reference, and the host to 50 MHz
create_clock -name clk_half -period 12.5 [get_ports clk_half]
create_clock -name clk_fb -period 6.25 [get_ports clk_fb]
create_clock -name clk_mon -period 10.0 [get_ports clk_mon]
create_clock -name pclk -period 20.0 [get_ports pclk]
set_propagated_clock [all_clocks]

# Count the ILFD cycles on fb_state, four to each clk_fb period
set_power_activity -input_ports {fb_state[0]} -activity 4.0 -duty 0.5 -clock clk_fb
set_power_activity -input_ports {fb_state[1]} -activity 2.0 -duty 0.5 -clock clk_fb

# Report with every clock running, as while calibrating
close [open $report w]
set out [open $report a]
puts $out "power calibrating"
close $out
report_power -digits 6 >> $report

# Estimate the power in lock
# report_power crashes here with case analysis on a clock, so the power of the registers and
# clock buffers behind each clock that stops in lock is taken off the total instead. mon_en is
# low in lock, which stops clk_mon. The lock detector's gate opens 8 cycles in 32 and the other
# gates only on events. Logic fed by the stopped registers is still counted. The clocks that
# keep running are listed with their own registers and buffers, and the gates that they feed.
proc clock_cells {net} {
    set cells {}
    foreach load [get_pins -of_objects $net -filter "direction == input"] {
        set cell [get_cells -of_objects $load]
        lappend cells $cell
        if {[string match "*__clk*" [get_property $cell ref_name]]} {
            foreach output [get_pins -of_objects $cell -filter "direction == output"] {
                set driven [get_nets -quiet -of_objects $output]
                if {$driven ne ""} {
                    set cells [concat $cells [clock_cells $driven]]
                }
            }
        }
    }
    return $cells
}

proc cells_power {cells} {
    set scene [sta::cmd_scene]
    set total 0.0
    foreach cell $cells {
        set total [expr {$total + [lindex [sta::instance_power $cell $scene] 3]}]
    }
    return $total
}

set design_total [lindex [sta::design_power [sta::cmd_scene]] 3]
set stopped {}
foreach clock {clk_half clk_fb pclk} {
    lappend stopped [list $clock [get_nets $clock] 0.0]
}
lappend stopped [list clk_mon [get_nets clk_mon] 1.0]
foreach gate {sequencer_gate command.copy_gate report.load_gate report.capture_gate
              apb.settings_gate apb.send_gate} {
    lappend stopped [list $gate [get_nets -of_objects [get_pins $gate.latch_and/GCLK]] 1.0]
}
lappend stopped [list watch_gate [get_nets -of_objects [get_pins watch_gate.latch_and/GCLK]] 0.75]

set out [open $report a]
puts $out "power lock"
puts $out [format "%-20s %6s %14s %8s" clock cells power(W) stopped]
set lock_total $design_total
foreach entry $stopped {
    lassign $entry name net share
    set cells [clock_cells $net]
    set power [cells_power $cells]
    set lock_total [expr {$lock_total - $share * $power}]
    puts $out [format "%-20s %6d %14.6e %8.2f" $name [llength $cells] $power $share]
}
puts $out [format "design %.6e" $design_total]
puts $out [format "lock %.6e" $lock_total]
close $out
