* @@cell@@ @@title@@
@@models@@
.include "cell.sp"
.temp @@temperature@@
.option seed=1 klu method=@@method@@

* supplies
@@supplies@@

* inputs with the prior cycle and the swept edge
@@sources@@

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
