# Setup and hold checks of a flop-to-flop design with an ideal clock of a set transition

foreach liberty $liberty_files {
    read_liberty $liberty
}
read_verilog $verilog
link_design $top

create_clock -name clk -period 10 [get_ports $clock_port]
set_clock_transition $clock_slew [get_clocks clk]
set_input_transition $clock_slew [all_inputs]

foreach kind {max min} {
    puts "checks $kind"
    report_checks -path_delay $kind -to $endpoint -fields {slew} -digits 6
}
