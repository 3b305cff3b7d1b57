* tunable_ota common-mode loop gain, double injection between cmfb and vgload

* defaults only, since the corner's and the row's .param lines come later and win
.param vdd=3.3 cload=1p

* control range and common mode of design/sizing.toml (tests/test_benches.py holds them equal)
.param kmin=0.12 kfs=5.45 vcm=2.15
.csparam kmin={kmin}
.csparam kfs={kfs}

* shared inputs
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 {vcm}
vplus inp 0 {vcm}
vminus inn 0 {vcm}

* block, outputs joined through one source, ictrl = k i(iref)
xdut vdd vss inp inn outp outn vcm ictrl irefsink cmfb vgload tunable_ota
vshort outp outn 0
viref vdd irefsink 0
vk k 0 {kmin}
bctrl vdd ictrl i=v(k)*i(viref)
cloadp outp vss {cload}
cloadn outn vss {cload}

* probe: cmfb drives vinject into vgload; iinject pushes current into vgload
vinject vgload cmfb dc 0 ac 1
iinject 0 vgload dc 0 ac 0

.control
set filetype=binary
foreach end kmin kfs
  if $end = kmin
    alter @vk[dc] = $&kmin
  else
    alter @vk[dc] = $&kfs
  end
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 20 1 1g
  write cmfb_{$end}_voltage.raw v(cmfb) v(vgload) i(vinject)
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 1 1g
  write cmfb_{$end}_current.raw v(cmfb) v(vgload) i(vinject)
end
.endc

.end
