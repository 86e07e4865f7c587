"""kakrx receiver lane: model, bench generators and measurements."""

import os

# One thread a run, as for ngspice. The model's small products otherwise spread over every
# core's BLAS thread and took four times the CPU seconds for the same answer.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

