* @@cell@@ @@arc@@ delay and slew
.lib "@@models@@" @@section@@
.include "cell.sp"
.temp @@temperature@@
.option seed=@@seed@@ klu

* supplies
@@supplies@@

* related and data inputs, edges set per point
vrelated @@related_pin@@ 0 pwl(0 0 1 0)
vdata @@data_pin@@ 0 pwl(0 0 1 0)

xdut @@ports@@ @@cell@@
cload @@output_pin@@ 0 1f

.control
set num_threads=1
echo "" > results.txt
*@@begin point
alter @vrelated[pwl] = [ @@related_pwl@@ ]
alter @vdata[pwl] = [ @@data_pwl@@ ]
alter cload @@load@@
tran @@step@@ @@stop@@ 0 @@max_step@@
let end_time = time[length(time) - 1]
meas tran delay_rise trig v(@@related_pin@@) val=@@trig_rise_v@@ td=@@rise_from@@ @@trig_rise_edge@@=1 targ v(@@output_pin@@) val=@@out_rise_v@@ td=@@rise_from@@ rise=1
meas tran slew_rise trig v(@@output_pin@@) val=@@lower_rise_v@@ td=@@rise_from@@ rise=1 targ v(@@output_pin@@) val=@@upper_rise_v@@ td=@@rise_from@@ rise=1
meas tran delay_fall trig v(@@related_pin@@) val=@@trig_fall_v@@ td=@@fall_from@@ @@trig_fall_edge@@=1 targ v(@@output_pin@@) val=@@out_fall_v@@ td=@@fall_from@@ fall=1
meas tran slew_fall trig v(@@output_pin@@) val=@@upper_fall_v@@ td=@@fall_from@@ fall=1 targ v(@@output_pin@@) val=@@lower_fall_v@@ td=@@fall_from@@ fall=1
echo "@@tag@@_delay_rise = $&delay_rise" >> results.txt
echo "@@tag@@_slew_rise = $&slew_rise" >> results.txt
echo "@@tag@@_delay_fall = $&delay_fall" >> results.txt
echo "@@tag@@_slew_fall = $&slew_fall" >> results.txt
echo "@@tag@@_end_time = $&end_time" >> results.txt
destroy all
*@@end point
.endc
.end
