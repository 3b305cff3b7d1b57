* tunable_ota transconductance over the control range and supply current at its highest Gm

* defaults only, since the corner's and the row's .param lines come later and win
.param vdd=3.3

* control range and common mode of design/sizing.toml (tests/test_benches.py holds them equal)
.param kmin=0.12 kfs=5.45 vcm=2.15
.csparam kmin={kmin}
.csparam kfs={kfs}

* shared inputs
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 {vcm}
vdiff diff 0 0
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5

* block, outputs joined through one source, loop closed, ictrl = k i(iref)
xdut vdd vss inp inn outp outn vcm ictrl irefsink cmfb vgload tunable_ota
vshort outp outn 0
vloop cmfb vgload 0
viref vdd irefsink 0
vk k 0 {kmin}
bctrl vdd ictrl i=v(k)*i(viref)

.control
* 11 control points, k_min to k_fs, each at 0 and 1 mV differential
let points = 11
let kstep = (kfs - kmin) / (points - 1)
let kstop = kfs + 0.5 * kstep
dc vk $&kmin $&kstop $&kstep vdiff 0 1m 1m

* the inner sweep is k: first half at 0 V, second half at 1 mV
let n = length(v(k))
if n <> 2 * points
  echo "gm_min_us = failed"
  quit 1
end
let ishort = i(vshort)
let isupply = i(vsupply)
let kswept = v(k)
let gm = vector(points)
let idd = vector(points)
let j = 0
while j < points
  let gm[j] = 2 * (ishort[j + points] - ishort[j]) / 1e-3
  let idd[j] = -isupply[j]
  let j = j + 1
end

* the point of highest Gm
let best = 0
let j = 1
while j < points
  if gm[j] > gm[best]
    let best = j
  end
  let j = j + 1
end

let gm_min_us = 1e6 * vecmin(gm)
let gm_max_us = 1e6 * vecmax(gm)
let gm_kmin_us = 1e6 * gm[0]
let gm_kfs_us = 1e6 * gm[points - 1]
let gm_mid_us = 1e6 * gm[(points - 1) / 2]
let k_mid = kswept[(points - 1) / 2]
let k_gm_max = kswept[best]
let idd_ua = 1e6 * idd[best]
print gm_min_us gm_max_us gm_kmin_us gm_mid_us gm_kfs_us k_mid k_gm_max idd_ua

* the curve, one line a control point, for the datasheet
let j = 0
while j < points
  let kpoint = kswept[j]
  let gmpoint = 1e6 * gm[j]
  echo "curve k $&kpoint gm_us $&gmpoint"
  let j = j + 1
end
.endc

.end
