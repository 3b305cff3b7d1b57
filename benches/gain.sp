* tunable_ota open-output differential dc gain at Gm 7.5 uS

* defaults only, since the corner's and the row's .param lines come later and win
.param vdd=3.3

* control range and common mode of design/sizing.toml (tests/test_benches.py holds them equal)
.param kmin=0.12 kfs=5.45 vcm=2.15
.csparam kmin={kmin}
.csparam kfs={kfs}

* gain point, GAIN_GM_US of lofts/engine.py (tests/test_benches.py holds them equal)
.param gmgain=7.5e-6
.csparam gmgain={gmgain}

* shared inputs
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 {vcm}
vdiff diff 0 0
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5

* block, outputs joined for the k search, loop closed, ictrl = k i(iref)
xdut vdd vss inp inn outp outn vcm ictrl irefsink cmfb vgload tunable_ota
vshort outp nshort 0
rshort nshort outn 1m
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
let n = length(v(k))
if n <> 2 * points
  echo "k_gain = failed"
  echo "gain bench: the coarse sweep holds $&n points, not 22"
  quit 1
end
let ishort = i(vshort)
let kswept = v(k)
let gm = vector(points)
let j = 0
while j < points
  let gm[j] = 2 * (ishort[j + points] - ishort[j]) / 1e-3
  let j = j + 1
end

* first crossing of gmgain
let gm_low_us = 1e6 * gm[0]
let gm_high_us = 1e6 * gm[points - 1]
let target_us = 1e6 * gmgain
if gm[0] > gmgain
  echo "k_gain = failed"
  echo "gain bench: Gm at K_MIN, $&gm_low_us uS, lies above the target of $&target_us uS"
  quit 1
end
let above = 0
let j = points - 1
while j > 0
  if gm[j] >= gmgain
    let above = j
  end
  let j = j - 1
end
if above = 0
  echo "k_gain = failed"
  echo "gain bench: Gm never reaches the target of $&target_us uS from K_MIN to K_FS, $&gm_high_us uS at K_FS"
  quit 1
end

* newton steps, slope from the last two points
let klow = kswept[above - 1]
let gmlow = gm[above - 1]
let slope = (gm[above] - gmlow) / (kswept[above] - klow)
let knext = klow + (gmgain - gmlow) / slope
set kprevious = "$&klow"
set gmprevious = "$&gmlow"
set slope = "$&slope"
set kfound = "$&knext"
set found = 0
repeat 6
  alter vk dc = $kfound
  dc vdiff 0 1m 1m
  let gm_now = 2 * (i(vshort)[1] - i(vshort)[0]) / 1e-3
  let iout_zero = 2 * i(vshort)[0]
  if abs(gm_now / gmgain - 1) < 0.005
    set found = 1
    set gmfound = "$&gm_now"
    set ioutfound = "$&iout_zero"
    break
  end
  let secant = (gm_now - $gmprevious) / ($kfound - $kprevious)
  if secant > 0
    set slope = "$&secant"
  end
  let knext = $kfound + (gmgain - gm_now) / $slope
  set kprevious = $kfound
  set gmprevious = "$&gm_now"
  set kfound = "$&knext"
end
if $found = 0
  echo "k_gain = failed"
  echo "gain bench: Gm does not come within 0.5 % of $&target_us uS in 6 steps"
  quit 1
end
echo "k_gain = $kfound"
let gm_gain_us = 1e6 * $gmfound
print gm_gain_us

* input that nulls Iout
let vnull = -$ioutfound / $gmfound
set vnull = "$&vnull"

* outputs opened, loop still closed
alter rshort = 1e15
set half = 0.2e-3
set pass = 1
repeat 2
  let low = $vnull - $half
  let stop = $vnull + 1.5 * $half
  dc vdiff $&low $&stop $half
  let n = length(v(diff))
  if n <> 3
    echo "a_db = failed"
    echo "gain bench: the open-output sweep holds $&n points, not 3"
    quit 1
  end

  * joined outputs would carry Gm h / 2, nanoamperes
  let leak = vecmax(abs(i(vshort)))
  if leak > 1e-12
    echo "a_db = failed"
    echo "gain bench: $&leak A still flows through rshort after it is opened"
    quit 1
  end

  let vod = v(outp) - v(outn)
  let swing = vod[2] - vod[0]
  if abs(swing) <= 0.1
    break
  end
  if $pass = 2
    echo "a_db = failed"
    echo "gain bench: the output still moves $&swing V on the shortened step"
    quit 1
  end

  * a high gain leaves the linear range, so the step is cut for about 20 mV out
  let half = $half * 0.02 / abs(swing)
  set half = "$&half"
  set pass = 2
end

let a = swing / (v(diff)[2] - v(diff)[0])
if a <= 0
  echo "a_db = failed"
  echo "gain bench: the outputs move against the input, gain $&a"
  quit 1
end
let a_db = 20 * log10(a)
let vod_null_mv = 1e3 * vod[1]
let step_uv = 1e6 * (v(diff)[2] - v(diff)[0])
print a_db vod_null_mv step_uv
.endc

.end
