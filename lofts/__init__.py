"""LOFTS: sizing and layout of the tail-current-tuned double-pair OTA on SKY130."""

KIT = "sky130A"
MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
