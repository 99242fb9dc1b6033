# OpenSTA's delay calculation of one driving arc at each input slew

foreach liberty $liberty_files {
    read_liberty $liberty
}
read_verilog $verilog
link_design $top
read_spef $spef
set_delay_calculator $calculator

if {$clock_port ne ""} {
    create_clock -name clk -period 100 [get_ports $clock_port]
}
foreach slew $slews {
    set_input_transition $slew [all_inputs]
    if {$clock_port ne ""} {
        set_clock_transition $slew [get_clocks clk]
    }
    puts "slew $slew"
    # the graph's own calculation first, so that report_dcalc's failures name their edge
    sta::find_delays
    puts "dcalc"
    report_dcalc -from $from_pin -to $to_pin -digits 8
}
