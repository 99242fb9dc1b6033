# The delay calculators of this OpenSTA

puts "calculators [sta::delay_calc_names]"
