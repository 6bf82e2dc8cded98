"""Crosstalk regression bench for sky130 coupled nets."""

__version__ = "0.1.0"

import os

# Keep BLAS to one thread a process before numpy loads it. The bench runs its own process pools, and
# BLAS threads in forked workers spin against each other: a fit of twelve edges on two cores took
# 154 s with them and 11 s without.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

