* @@cell@@ @@check@@, searched one probe at a time
@@models@@
.include "cell.sp"
.temp @@temperature@@
.option seed=@@seed@@ klu

* supplies
@@supplies@@

* every input driven, edges set per probe
@@sources@@

xdut @@ports@@ @@cell@@
cload @@output_pin@@ 0 @@load@@

.control
set num_threads=1
set filetype=binary
.endc
.end
