* tunable_ota reference start-up after a supply ramp

* defaults only, since the corner's and the row's .param lines come later and win
.param vdd=3.3 ramp=1u

* k = 1.8 sets Gm near its 55 uS mid-range at tt and 3.0 V, well inside k_min to k_fs
.param k=1.8

* shared inputs
vground vss 0 0
vcommon vcm 0 2.15
vplus inp 0 2.15
vminus inn 0 2.15

* block on the ramped supply
vramp vdd_ramped 0 pwl(0 0 {ramp} {vdd})
xramped vdd_ramped vss inp inn outp_ramped outn_ramped vcm ictrl_ramped iref_ramped cmfb_ramped vgload_ramped tunable_ota
vshort_ramped outp_ramped outn_ramped 0
vloop_ramped cmfb_ramped vgload_ramped 0
vref_ramped vdd_ramped iref_ramped 0
bctrl_ramped vdd_ramped ictrl_ramped i={k}*i(vref_ramped)

* block on a steady supply, for the started state
vsteady vdd_steady 0 {vdd}
xsteady vdd_steady vss inp inn outp_steady outn_steady vcm ictrl_steady iref_steady cmfb_steady vgload_steady tunable_ota
vshort_steady outp_steady outn_steady 0
vloop_steady cmfb_steady vgload_steady 0
vref_steady vdd_steady iref_steady 0
bctrl_steady vdd_steady ictrl_steady i={k}*i(vref_steady)

* the run goes one ramp time past the reading at 20 ramp times, because a find at the last point can fail
.csparam read_time={20*ramp}
.tran {ramp/50} {21*ramp}

.control
op
let iref_started = i(vref_steady)
run
meas tran iref_read find i(vref_ramped) at=$&read_time
let iref_ratio = iref_read / op1.iref_started
let iref_ua = 1e6 * op1.iref_started
let iref_read_ua = 1e6 * iref_read
print iref_ua iref_read_ua

* an operating point in the zero-current state would make the ratio one of two leakages, near 1
if op1.iref_started < 1e-6
  echo "iref_ratio = failed"
else
  print iref_ratio
end
.endc

.end
