* tunable_ota mismatch sample: Gm range, supply current, HD3, common-mode loop and input offset

* defaults only, since the corner's and the row's .param lines come later and win
.param vdd=3.3

* control range and common mode of design/sizing.toml (tests/test_benches.py holds them equal)
.param kmin=0.12 kfs=5.45 vcm=2.15
.csparam kmin={kmin}
.csparam kfs={kfs}

* shared inputs; the servo drives the differential input only while servo_on is 1
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 {vcm}
vdiff diff servo dc 0 sin(0 0 1meg)
bservo servo 0 v = -v(servo_on) * 1e9 * i(vshort)
vservo servo_on 0 0
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5

* block, outputs joined through one source, ictrl = k i(iref)
xdut vdd vss inp inn outp outn vcm ictrl irefsink cmfb vgload tunable_ota
vshort outp outn 0
viref vdd irefsink 0
vk k 0 {kmin}
bctrl vdd ictrl i=v(k)*i(viref)
cloadp outp vss 1p
cloadn outn vss 1p

* common-mode probe, which also closes the loop: cmfb drives vinject into vgload
vinject vgload cmfb dc 0 ac 0
iinject 0 vgload dc 0 ac 0

.option noinit

.control
set filetype=binary
set wr_singlescale
set wr_vecnames
echo "mc sample" > mc_figures.txt

* ends of the range, Gm from a 1 mV step, supply current at K_FS
alter vk dc = $&kfs
dc vdiff 0 1m 1m
let gm = 2 * (i(vshort)[1] - i(vshort)[0]) / 1e-3
let idd = -i(vsupply)[0]
set gm_kfs = "$&gm"
set idd = "$&idd"
alter vk dc = $&kmin
dc vdiff 0 1m 1m
let gm = 2 * (i(vshort)[1] - i(vshort)[0]) / 1e-3
set gm_kmin = "$&gm"
let gm_kfs_us = 1e6 * $gm_kfs
let gm_kmin_us = 1e6 * $gm_kmin
let idd_ua = 1e6 * $idd
echo "gm_kmin_us = $&gm_kmin_us" >> mc_figures.txt
echo "gm_kfs_us = $&gm_kfs_us" >> mc_figures.txt
echo "idd_ua = $&idd_ua" >> mc_figures.txt
print gm_kmin_us gm_kfs_us idd_ua

* each Gm: secant steps from the ends until within 0.5 %, then the servo nulls Iout
foreach target 10e-6 55e-6 100e-6
  if $target = 10e-6
    set level = low
    set name = offset_low_mv
  end
  if $target = 55e-6
    set level = mid
    set name = offset_mv
  end
  if $target = 100e-6
    set level = high
    set name = offset_high_mv
  end
  set ka = "$&kmin"
  set ga = $gm_kmin
  set kb = "$&kfs"
  set gb = $gm_kfs
  set found = 0
  repeat 8
    if $gb = $ga
      break
    end
    let kk = $kb + ($target - $gb) * ($kb - $ka) / ($gb - $ga)
    if kk <= 0
      break
    end
    if kk > 2 * kfs
      break
    end
    set kc = "$&kk"
    alter vk dc = $kc
    dc vdiff 0 1m 1m
    let gm = 2 * (i(vshort)[1] - i(vshort)[0]) / 1e-3
    set gc = "$&gm"
    if abs($gc / $target - 1) < 0.005
      set found = 1
      break
    end
    set ka = $kb
    set ga = $gb
    set kb = $kc
    set gb = $gc
  end
  if $found = 0
    echo "k_$level = failed"
    quit 1
  end
  if $target = 55e-6
    set k_mid = $kc
  end

  * the null left by the servo's finite gain is added back by one step of the found Gm
  alter vservo dc = 1
  op
  let correction = 2 * i(vshort) / $gc
  let offset = 1e3 * (v(diff) - correction)
  alter vservo dc = 0
  if abs(correction) > 1e-5
    echo "$name = failed"
    quit 1
  end
  echo "k_$level = $kc"
  echo "k_$level = $kc" >> mc_figures.txt
  echo "$name = $&offset"
  echo "$name = $&offset" >> mc_figures.txt
end

* hd3 at 55 uS: 100 mV peak differential, one period to settle and one period read
alter vk dc = $k_mid
alter @vdiff[sin] = [ 0 0.1 1meg ]
tran 7.8125n 2u 1u 7.8125n
linearize i(vshort)
wrdata mc_hd3_record.txt i(vshort)
alter @vdiff[sin] = [ 0 0 1meg ]

* common-mode loop at both loads and both ends
foreach load 1p 10p
  alter cloadp = $load
  alter cloadn = $load
  foreach end kmin kfs
    if $end = kmin
      alter vk dc = $&kmin
    else
      alter vk dc = $&kfs
    end
    alter @vinject[acmag] = 1
    alter @iinject[acmag] = 0
    ac dec 20 1 1g
    write cmfb_{$load}_{$end}_voltage.raw v(cmfb) v(vgload) i(vinject)
    alter @vinject[acmag] = 0
    alter @iinject[acmag] = 1
    ac dec 20 1 1g
    write cmfb_{$load}_{$end}_current.raw v(cmfb) v(vgload) i(vinject)
  end
end
.endc

.end
