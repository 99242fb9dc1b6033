* one probe: edges, transient and the output waveform
@@alters@@
tran @@step@@ @@stop@@ 0 @@max_step@@
write probe.raw @@vectors@@
destroy all
