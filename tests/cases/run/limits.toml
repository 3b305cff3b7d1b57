kind = "analog"
kit = "sky130"

[[spec]]
name = "gm_min"
figure = "gm.gm_min_us"
max = 10
unit = "uS"
about = "lowest Gm within the control range"

[[spec]]
name = "gm_max"
figure = "gm.gm_max_us"
min = 100
unit = "uS"
about = "highest Gm within the control range"

[[spec]]
name = "startup"
figure = "startup.iref_ratio"
min = 0.95
max = 1.05
about = "reference current after a supply ramp over its started value"

[[spec]]
name = "dc_gain"
figure = "gain.a_db"
min = 40
unit = "dB"
about = "open-output differential DC gain"

[[spec]]
name = "noise"
figure = "noise.vn_100k_nv"
unit = "nV/rtHz"
stretch = true
about = "input-referred noise at 100 kHz"

[[spec]]
name = "area"
figure = "tunable_ota.area_um2"
max = 30000
unit = "um2"
stretch = true
about = "block area"
