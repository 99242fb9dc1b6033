* Thevenin ramp behind a resistance driving a pi subcircuit: crossings at the driver pin
* the second simulation of tests/test_driver.py; times in seconds, a rising edge
.include "pi.sp"

vsource source 0 pwl(0 0 @@begin@@ 0 @@end@@ @@vdd@@)
rsource source drv @@resistance@@
xload drv @@subcircuit@@

.control
set num_threads=1
tran @@step@@ @@stop@@
meas tran delay when v(drv)=@@delay_level@@ rise=1
meas tran lower when v(drv)=@@lower_level@@ rise=1
meas tran upper when v(drv)=@@upper_level@@ rise=1
echo "delay = $&delay" > results.txt
echo "lower = $&lower" >> results.txt
echo "upper = $&upper" >> results.txt
.endc
.end
