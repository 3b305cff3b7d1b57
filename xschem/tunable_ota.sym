v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist tunable_ota"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -100 40 -80 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcm dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ictrl dir=in}
B 5 97.5 17.5 102.5 22.5 {name=iref dir=out}
B 5 97.5 37.5 102.5 42.5 {name=cmfb dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=vgload dir=in}
T {vdd} 5 -77.5 0 0 0.2 0.2 {}
T {vss} 5 62.5 0 0 0.2 0.2 {}
T {inp} -75 -47.5 0 0 0.2 0.2 {}
T {inn} -75 -27.5 0 0 0.2 0.2 {}
T {vcm} -75 -7.5 0 0 0.2 0.2 {}
T {ictrl} -75 12.5 0 0 0.2 0.2 {}
T {vgload} -75 32.5 0 0 0.2 0.2 {}
T {outp} 75 -47.5 0 1 0.2 0.2 {}
T {outn} 75 -27.5 0 1 0.2 0.2 {}
T {iref} 75 12.5 0 1 0.2 0.2 {}
T {cmfb} 75 32.5 0 1 0.2 0.2 {}
T {@symname} -75 -102.5 0 1 0.3 0.3 {}
T {@name} 85 -102.5 0 0 0.3 0.3 {}
T {@#0:net_name} 5 -117.5 0 0 0.15 0.15 {layer=15 hide=instance}
T {@#1:net_name} 5 102.5 0 0 0.15 0.15 {layer=15 hide=instance}
