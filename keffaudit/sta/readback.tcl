# Our SDF read back on each path design: its annotation and the arrival at every receiving pin

foreach liberty $liberty_files {
    read_liberty $liberty
}
source $points_file

foreach point $points {
    lassign $point name verilog top sdf setup launch driver receivers through extra
    read_verilog $verilog
    link_design $top

    # No SPEF and lumped_cap, so that no delay outside the SDF comes from a solver
    set_delay_calculator lumped_cap
    source $setup
    set through_option [expr {$through eq "" ? {} : [list -through [get_pins $through]]}]
    read_sdf $sdf
    # our model's slews at the driver and load pins, in place of lumped_cap's
    if {$extra ne ""} {
        source $extra
    }
    puts "keffaudit point $name sdf"

    puts "keffaudit dcalc"
    report_dcalc -from [get_pins $launch] -to [get_pins $driver] -digits 8
    puts "keffaudit annotation"
    report_annotated_delay -cell -net -report_annotated -report_unannotated -max_lines 10000

    foreach receiver $receivers {
        foreach edge {rise fall} {
            puts "keffaudit arrival $receiver $edge"
            report_checks {*}$through_option -${edge}_through [get_pins $receiver] -unconstrained \
                -path_delay max -digits 8 -fields {slew input_pins} -format full
        }
    }
}
