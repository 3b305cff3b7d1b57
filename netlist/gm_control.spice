* gm_control, written by lofts.netlist from design/sizing.toml; do not edit

.subckt gm_control vdd vss vg1 vg2 ia ib

* translinear loop
XM11_1 vg1 vg1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM12_1 d ia vg1 vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM13_1 ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM14_1 ia ia ib vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2

* copy of I12 into the second tail
XM16_1 d d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=6 W=17 nf=2
XM17_1 vg2 d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=6 W=17 nf=2
XM15_1 vg2 vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2

.ends gm_control
