* tunable_ota Gm at {{ section }}, {{ temp }} C, vdd = {{ vdd }} V, k = {{ k }}, seeds {{ seeds[0] }} to {{ seeds[-1] }}, written by lofts.gm_spread
{{ library }}
.include {{ netlist }}
.temp {{ temp }}

vsupply vdd 0 {{ vdd }}
vground vss 0 0
vcommon vcm 0 {{ vcm }}
vdiff diff 0 0
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5
vshort outp outn 0
vloop cmfb vgload 0
viref vdd irefsink 0
* ictrl is sourced from vdd as k times the current sunk at iref
bctrl vdd ictrl i = {{ k }} * i(viref)
xdut {{ ports | join(" ") }} tunable_ota

.control
set filetype=binary
foreach seed {{ seeds | join(" ") }}
  setseed $seed
  mc_source
  dc vdiff 0 {{ step }} {{ step }}
  write gm_{$seed}.raw v(diff) i(vshort) i(viref)
end
.endc
.end
