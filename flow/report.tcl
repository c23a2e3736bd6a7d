# Figures of the routed sar_control, read by joist_tally.flow_figures

set results $::env(FLOW_RESULTS)
set libraries $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

read_db $results/6_final.odb
define_corners slow fast typ
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $libraries/sg13g2_stdcell_typ_1p20V_25C.lib

set ::clock_tree_built 1
source [file dirname [info script]]/sar_control.sdc

# The flow extracts one set of parasitics (OpenRCX, the platform's rules), which every library shares.
read_spef $results/6_final.spef

set out [open $::env(FLOW_FIGURES) w]

# constraint check
set check_file $::env(FLOW_FIGURES).check_setup
check_setup -verbose -unconstrained_endpoints -no_clock -loops -multiple_clock -generated_clocks \
    -no_output_delay > $check_file
set check_lines 0
foreach line [split [read [set handle [open $check_file]]] "\n"] {
    if {[string trim $line] ne ""} { incr check_lines }
}
close $handle
puts $out "check_setup $check_lines"

# worst slack over the path groups
proc worst {delay scene} {
    set found {}
    foreach end [find_timing_paths -path_delay $delay -scenes $scene] {
        set slack [get_property $end slack]
        if {$found eq "" || $slack < [lindex $found 0]} {
            set found [list $slack [get_full_name [get_property $end endpoint]]]
        }
    }
    return $found
}

foreach scene {slow fast typ} {
    foreach {check delay} {setup max hold min} {
        lassign [worst $delay $scene] slack endpoint
        if {$slack eq ""} { error "no $check path at $scene" }
        puts $out [format "slack %s %s %.4f %s" $check $scene $slack $endpoint]
    }
}

# Arrival at each output, from the rising edge at the clk port, the clock tree included
foreach scene {slow fast typ} {
    foreach delay {max min} {
        foreach port [get_ports -quiet * -filter "direction == output"] {
            set end [find_timing_paths -to $port -path_delay $delay -scenes $scene]
            if {[llength $end] != 1} { error "no $delay path to [get_full_name $port] at $scene" }
            set point [lindex [get_property $end points] end]
            puts $out [format "arrival %s %s %s %.4f" $scene $delay [get_full_name $port] [get_property $point arrival]]
        }
    }
}

puts $out "antenna [check_antennas]"

# Power at typical. Inputs change in a quarter of the cycles and rst_n stays high; the clock's own
# activity comes from its period.
set_power_activity -input -activity 0.25
set_power_activity -input_ports [get_ports rst_n] -activity 0
puts $out [format "power typ %.6e" [lindex [sta::design_power [sta::find_scene typ]] 3]]

puts $out "end"
close $out
