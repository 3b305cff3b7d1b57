"""LOFTS: sizing and layout of the tail-current-tuned double-pair OTA on SKY130."""

import os

# one thread a process, set before numpy loads its BLAS
for _variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

KIT = "sky130A"
MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
