* @@cell@@ model library load only
@@models@@
.include "cell.sp"
.temp @@temperature@@

* supplies
@@supplies@@
@@input_ties@@

xdut @@ports@@ @@cell@@

.control
set num_threads=1
op
echo "loaded = 1" > results.txt
.endc
.end
