* small extracted cell for the counting tests

.subckt decoy a b
R0 a b 1k
C0 a b 1f
X0 a b a b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends

.subckt small vdd vss vg1 out
X0 out.t0 vg1.t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58
+ as=1.16 ps=8.58 w=4 l=2
X1 out.t1 sub_0.vg2.t0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
X2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
M3 out vg1 vss vss nmos w=1u l=1u
R0 vg1.n0 vg1.t1 12.5
R1 vg1 vg1.n0 3.1
r2 vg1.n0 vg1.t2 4
R3 out.t0 out.t1 20
R4 out out.t1 7
R5 sub_0.vg2.t0 sub_0.vg2 9
* a resistor between two nets touches both
R6 out vg1.t2 100k
C0 vg1 out 1.5f
C1 vg1.n0 vss 0.2f
c2 out vss 3f
C3 sub_0.vg2 vss 0.4f
.ends

.end
