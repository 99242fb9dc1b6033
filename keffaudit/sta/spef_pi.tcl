# OpenSTA's pi model and Elmore delays of each written SPEF, per driver edge

foreach liberty $liberty_files {
    read_liberty $liberty
}
source $points_file

foreach point $points {
    lassign $point name verilog top spef driver loads
    read_verilog $verilog
    link_design $top
    read_spef $spef
    # find_pi_elmore returns nothing before a delay calculation
    sta::find_delays
    puts "keffaudit net $name"
    set driver_pin [get_pins $driver]
    foreach edge {rise fall} {
        puts "pi $edge [sta::find_pi_elmore $driver_pin $edge max]"
        foreach load $loads {
            puts "elmore $edge $load [sta::find_elmore $driver_pin [get_pins $load] $edge max]"
        }
    }
}
