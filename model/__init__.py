"""Class-E model, output network design and trim search of indoorlinkpa."""

import os

# one BLAS thread, set before numpy loads, because the model's matrices are
# small and extra threads only take cores from benches running in parallel
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
del name
