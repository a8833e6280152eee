# atalaya

import os

# Keep numpy's BLAS on one thread: the models solve many small matrices, where threads cost
# far more than they give, and every ngspice run beside them already takes a core.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
