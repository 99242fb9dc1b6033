* @@arc@@ @@variant@@
@@models@@
.include "cells.sp"
@@pi_include@@
.temp @@temperature@@
.option seed=@@seed@@ klu

* supplies
@@supplies@@
vhold_low hold_low 0 0
vhold_high hold_high 0 @@vdd@@

* driven inputs, edges set per point
@@sources@@

* receivers' capture pulses, set per point
@@captures@@

* side inputs held
@@ties@@

* drivers and their loads
@@body@@

.control
set num_threads=1
echo "" > results.txt
*@@begin point
@@point@@
destroy all
*@@end point
.endc
.end
