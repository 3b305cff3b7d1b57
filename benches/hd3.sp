* tunable_ota third harmonic at 200 mVpp differential, 1 MHz, Gm 55 uS

* defaults only, since the corner's and the row's .param lines come later and win
.param vdd=3.3

* control range and common mode of design/sizing.toml (tests/test_benches.py holds them equal)
.param kmin=0.12 kfs=5.45 vcm=2.15
.csparam kmin={kmin}
.csparam kfs={kfs}

* shared inputs, 100 mV peak differential
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 {vcm}
vdiff diff 0 dc 0 sin(0 0.1 1meg)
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
* coarse sweep: 11 control points, each at 0 and 1 mV differential
let points = 11
let kstep = (kfs - kmin) / (points - 1)
let kstop = kfs + 0.5 * kstep
dc vk $&kmin $&kstop $&kstep vdiff 0 1m 1m
let ishort = i(vshort)
let kswept = v(k)
let gm = vector(points)
let j = 0
while j < points
  let gm[j] = 2 * (ishort[j + points] - ishort[j]) / 1e-3
  let j = j + 1
end

* first crossing of 55 uS, by a straight line between its neighbours
let above = 0
let j = points - 1
while j > 0
  if gm[j] >= 55e-6
    let above = j
  end
  let j = j - 1
end
if above = 0
  echo "k_55 = failed"
  quit 1
end
let slope = (gm[above] - gm[above - 1]) / (kswept[above] - kswept[above - 1])
let knext = kswept[above - 1] + (55e-6 - gm[above - 1]) / slope
set kfound = "$&knext"
set slope = "$&slope"

* Newton steps on the step Gm until within 0.5 %
set found = 0
repeat 4
  alter @vk[dc] = $kfound
  dc vdiff 0 1m 1m
  let gm_now = 2 * (i(vshort)[1] - i(vshort)[0]) / 1e-3
  let knext = $kfound + (55e-6 - gm_now) / $slope
  if abs(gm_now / 55e-6 - 1) < 0.005
    set found = 1
    set gmfound = "$&gm_now"
    break
  end
  set kfound = "$&knext"
end
if $found = 0
  echo "k_55 = failed"
  quit 1
end
echo "k_55 = $kfound"
let gm_55_us = 1e6 * $gmfound
print gm_55_us

* 4 periods to settle, 16 periods on a grid of 128 points a period
tran 7.8125n 20u 4u 7.8125n
linearize i(vshort)
set wr_singlescale
set wr_vecnames
wrdata hd3_record.txt i(vshort)
.endc

.end
