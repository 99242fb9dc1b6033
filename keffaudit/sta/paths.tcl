# Every delay calculator on each path design: the driving arc's report_dcalc and the arrival
# at every receiving pin, both edges

foreach liberty $liberty_files {
    read_liberty $liberty
}
source $points_file

foreach point $points {
    lassign $point name verilog top spef setup launch driver receivers through extra
    read_verilog $verilog
    link_design $top
    read_spef $spef
    source $setup
    set through_option [expr {$through eq "" ? {} : [list -through [get_pins $through]]}]

    foreach calculator $calculators {
        set_delay_calculator $calculator
        puts "keffaudit point $name $calculator"

        # The graph's own calculation first, so that report_dcalc's failures name their edge
        puts "keffaudit graph"
        sta::find_delays
        puts "keffaudit dcalc"
        report_dcalc -from [get_pins $launch] -to [get_pins $driver] -digits 8

        foreach receiver $receivers {
            foreach edge {rise fall} {
                puts "keffaudit arrival $receiver $edge"
                report_checks {*}$through_option -${edge}_through [get_pins $receiver] -unconstrained \
                    -path_delay max -digits 8 -fields {slew input_pins} -format full
            }
        }
    }
}
