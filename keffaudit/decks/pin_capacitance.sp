* @@cell@@ input pin capacitance, charge over swing
@@models@@
.include "cell.sp"
.temp @@temperature@@
.option seed=@@seed@@ klu

* supplies
@@supplies@@

* inputs, edges set per point
@@input_sources@@

xdut @@ports@@ @@cell@@
@@output_loads@@

.control
set num_threads=1
echo "" > results.txt
*@@begin point
@@alters@@
tran @@max_step@@ @@stop@@ 0 @@max_step@@
let end_time = time[length(time) - 1]
meas tran charge_rise integ i(@@source@@) from=@@rise_from@@ to=@@rise_to@@
meas tran charge_fall integ i(@@source@@) from=@@fall_from@@ to=@@fall_to@@
echo "@@tag@@_charge_rise = $&charge_rise" >> results.txt
echo "@@tag@@_charge_fall = $&charge_fall" >> results.txt
echo "@@tag@@_end_time = $&end_time" >> results.txt
destroy all
*@@end point
.endc
.end
