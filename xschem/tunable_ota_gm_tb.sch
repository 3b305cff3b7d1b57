v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tunable_ota Gm at mid-range k, tt, 3.0 V, 27 C} -440 -500 0 0 0.4 0.4 {}
C {vsource.sym} -400 -300 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -330 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -270 0 0 {name=p2 sig_type=std_logic lab=0}
C {vsource.sym} -300 -300 0 0 {name=vground value=0 savecurrent=false}
C {lab_pin.sym} -300 -330 0 0 {name=p3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -270 0 0 {name=p4 sig_type=std_logic lab=0}
C {vsource.sym} -200 -300 0 0 {name=vcommon value=\{vcm\} savecurrent=false}
C {lab_pin.sym} -200 -330 0 0 {name=p5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -200 -270 0 0 {name=p6 sig_type=std_logic lab=0}
C {vsource.sym} -100 -300 0 0 {name=vdiff value=0 savecurrent=false}
C {lab_pin.sym} -100 -330 0 0 {name=p7 sig_type=std_logic lab=diff}
C {lab_pin.sym} -100 -270 0 0 {name=p8 sig_type=std_logic lab=0}
C {vcvs.sym} -300 -120 0 0 {name=einp value=0.5}
C {lab_pin.sym} -300 -150 0 0 {name=p9 sig_type=std_logic lab=inp}
C {lab_pin.sym} -300 -90 0 0 {name=p10 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -340 -140 0 0 {name=p11 sig_type=std_logic lab=diff}
C {lab_pin.sym} -340 -100 0 0 {name=p12 sig_type=std_logic lab=0}
C {vcvs.sym} -140 -120 0 0 {name=einn value=-0.5}
C {lab_pin.sym} -140 -150 0 0 {name=p13 sig_type=std_logic lab=inn}
C {lab_pin.sym} -140 -90 0 0 {name=p14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -180 -140 0 0 {name=p15 sig_type=std_logic lab=diff}
C {lab_pin.sym} -180 -100 0 0 {name=p16 sig_type=std_logic lab=0}
C {tunable_ota.sym} 200 -120 0 0 {name=xdut}
C {lab_pin.sym} 200 -220 0 0 {name=p17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -20 0 0 {name=p18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -160 0 0 {name=p19 sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 -140 0 0 {name=p20 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 -120 0 0 {name=p21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 100 -100 0 0 {name=p22 sig_type=std_logic lab=ictrl}
C {lab_pin.sym} 100 -80 0 0 {name=p23 sig_type=std_logic lab=vgload}
C {lab_pin.sym} 300 -160 0 1 {name=p24 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 -140 0 1 {name=p25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 -100 0 1 {name=p26 sig_type=std_logic lab=irefsink}
C {lab_pin.sym} 300 -80 0 1 {name=p27 sig_type=std_logic lab=cmfb}
C {vsource.sym} 460 -300 0 0 {name=vshort value=0 savecurrent=false}
C {lab_pin.sym} 460 -330 0 0 {name=p28 sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 -270 0 0 {name=p29 sig_type=std_logic lab=outn}
C {vsource.sym} 560 -300 0 0 {name=vloop value=0 savecurrent=false}
C {lab_pin.sym} 560 -330 0 0 {name=p30 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 560 -270 0 0 {name=p31 sig_type=std_logic lab=vgload}
C {vsource.sym} 460 -120 0 0 {name=viref value=0 savecurrent=false}
C {lab_pin.sym} 460 -150 0 0 {name=p32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -90 0 0 {name=p33 sig_type=std_logic lab=irefsink}
C {bsource.sym} 560 -120 0 0 {name=bctrl VAR=i FUNC="kmid * i(viref)" m=1}
C {lab_pin.sym} 560 -150 0 0 {name=p34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -90 0 0 {name=p35 sig_type=std_logic lab=ictrl}
C {code_shown.sym} -440 40 0 0 {name=commands only_toplevel=false
value=".param vdd=3.0 vcm=2.15 kmin=0.12 kfs=5.45
.param kmid='(kmin + kfs) / 2'
.temp 27
.control
dc vdiff 0 1m 1m
let ishort = i(vshort)
let gm_us = 1e6 * 2 * (ishort[1] - ishort[0]) / 1m
print gm_us
.endc
"}
