* ota_core, written by lofts.netlist from design/sizing.toml; do not edit

.subckt ota_core vdd vss inp inn outp outn vcm vg1 vg2 cmfb vgload

* tails
XM1_1 p1 vg1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM1_2 p1 vg1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM1_3 p1 vg1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM1_4 p1 vg1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM1_5 p1 vg1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM1_6 p1 vg1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM1_7 p1 vg1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM1_8 p1 vg1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM1_9 p1 vg1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM1_10 p1 vg1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM2_1 p2 vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM2_2 p2 vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM2_3 p2 vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM2_4 p2 vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM2_5 p2 vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM2_6 p2 vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM2_7 p2 vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM2_8 p2 vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM2_9 p2 vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XM2_10 p2 vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2

* input quad
XM3_1 outn inp p1 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM3_2 outn inp p1 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM3_3 outn inp p1 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM3_4 outn inp p1 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM4_1 outp inn p1 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM4_2 outp inn p1 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM4_3 outp inn p1 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM4_4 outp inn p1 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM5_1 outp inp p2 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM5_2 outp inp p2 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM5_3 outp inp p2 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM5_4 outp inp p2 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM6_1 outn inn p2 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM6_2 outn inn p2 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM6_3 outn inn p2 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XM6_4 outn inn p2 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1

* loads and replica
XM7_1 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_2 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_3 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_4 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_5 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_6 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_7 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_8 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_9 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_10 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_11 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_12 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_13 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_14 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_15 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_16 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_17 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_18 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_19 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_20 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_21 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_22 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_23 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_24 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_25 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_26 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_27 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM7_28 outp vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_1 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_2 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_3 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_4 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_5 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_6 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_7 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_8 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_9 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_10 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_11 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_12 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_13 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_14 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_15 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_16 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_17 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_18 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_19 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_20 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_21 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_22 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_23 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_24 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_25 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_26 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_27 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM8_28 outn vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XM9_1 outp vgload vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=6 W=3.5 nf=1
XM9_2 outp vgload vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=6 W=3.5 nf=1
XM10_1 outn vgload vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=6 W=3.5 nf=1
XM10_2 outn vgload vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=6 W=3.5 nf=1
XMR1_1 pr1 vg1 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XMR2_1 pr2 vg2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=25 nf=2
XMR3_1 vrep vcm pr1 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XMR5_1 vrep vcm pr2 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=12.5 nf=1
XMR7_1 vrep vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XMR7_2 vrep vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XMR7_3 vrep vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XMR7_4 vrep vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XMR7_5 vrep vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1
XMR7_6 vrep vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1

* cmfb amplifier
XM21_1 vdd outp sx vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1
XM22_1 vdd outn sx vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1
XM23_1 cmfb vcm sy vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1
XM24_1 cmfb vcm sy vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1
XM25_1 sx vbias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10 W=4 nf=1
XM25_2 sx vbias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10 W=4 nf=1
XM26_1 sy vbias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10 W=4 nf=1
XM26_2 sy vbias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10 W=4 nf=1
XM27_1 cmfb cmfb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=6 W=3.5 nf=1
XM27_2 cmfb cmfb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=6 W=3.5 nf=1
XM28_1 sx vdd sy vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1
XM29_1 vbias vbias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=10 W=4 nf=1
XM30_1 vbias vrep vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=15 W=6.5 nf=1

.ends ota_core
