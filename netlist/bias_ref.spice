* bias_ref, written by lofts.netlist from design/sizing.toml; do not edit

.subckt bias_ref vdd vss ia ib iref

* beta multiplier
XMA_1 na na vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=11 nf=1
XMB_1 nb na nr vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=11 nf=1
XMB_2 nb na nr vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=11 nf=1
XMB_3 nb na nr vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=11 nf=1
XMB_4 nb na nr vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=11 nf=1
XMT_1 nr vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=3 nf=1
XMP1_1 na nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=12 W=8.5 nf=1
XMP1_2 na nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=12 W=8.5 nf=1
XMP2_1 nb nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=12 W=8.5 nf=1
XMP2_2 nb nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=12 W=8.5 nf=1

* start-up
XMS1_1 nb ns na vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1
XMS2_1 ns na vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1
XMS3_1 ns na vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1

* outputs
XMPA_1 ia nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=12 W=8.5 nf=1
XMPA_2 ia nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=12 W=8.5 nf=1
XMPB_1 ib nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=12 W=8.5 nf=1
XMPB_2 ib nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=12 W=8.5 nf=1
XMI_1 iref na vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=11 nf=1

.ends bias_ref
