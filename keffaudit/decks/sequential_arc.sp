* @@cell@@ @@arc@@ delay and slew
@@models@@
.include "cell.sp"
.temp @@temperature@@
.option seed=@@seed@@ klu

* supplies
@@supplies@@

* driven inputs, edges set per point
@@sources@@

* side inputs held
@@ties@@

xdut @@ports@@ @@cell@@
cload @@output_pin@@ 0 1f

.control
set num_threads=1
echo "" > results.txt
*@@begin point
@@alters@@
alter cload @@load@@
@@saves@@
@@stop_when@@
tran @@step@@ @@stop@@ 0 @@max_step@@
let end_time = time[length(time) - 1]
@@measures@@
echo "@@tag@@_end_time = $&end_time" >> results.txt
delete all
destroy all
*@@end point
.endc
.end
