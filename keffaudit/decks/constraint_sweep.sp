* @@cell@@ @@title@@
@@models@@
.include "cell.sp"
.temp @@temperature@@
.option seed=1 klu

* supplies
@@supplies@@

* clock with one prior cycle, data with its swept edge
vclock @@clock@@ 0 pwl(@@clock_pwl@@)
vdata @@pin@@ 0 pwl(@@data_pwl@@)
@@ties@@

xdut @@ports@@ @@cell@@
cload @@output@@ 0 @@load@@

@@measures@@
.tran @@step@@ @@stop@@ 0 @@step@@

* ngspice's own thread count, which OMP_NUM_THREADS does not set; runs side by side on
* few cores are tens of times slower without it
.control
set num_threads=1
.endc
.end
