kit = "sky130A"

[operating]
vdd = 3.3
vcm = 2.1

[ota_core.M3
type = "nfet"
w = 11.0 um
