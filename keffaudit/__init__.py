"""keffaudit: Liberty lookups against ngspice for sky130_fd_sc_hd sequential cells on RC nets."""

import os

# Our matrices are a net's few nodes; BLAS threads would only spin on each call.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
