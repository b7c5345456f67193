* ptat_startup: PTAT current after a 10 us supply ramp
* ----------------------------------------------------------------------------
* ptat_startup.sp  Start-up of the PTAT generator
* ----------------------------------------------------------------------------
vdd    vdda 0 dc {vdd} pwl(0 0 10u {vdd})

xptat  vdda 0 pbias pbias ptat_gen
cwire  pbias 0 20f

* next stage, its ground current sensed
xcore  vdda coreground pbias ve1 ve5 ve5r bipolar_core
vcore  coreground 0 0

* thermal voltage for the conducting-state check
bvt    vt 0 v = 1.380649e-23*(temper + 273.15)/1.602177e-19

.options method=gear reltol=1e-4

.control
* Final value from an operating point at full supply. It must be the
* conducting state: dV_BE of the core within 10 % of kT/q ln 5.
op
let dvbe = (v(ve5) - v(ve1))*1e3
let dvbe_ideal = v(vt)*ln(5)*1e3
let ifinal = vcore#branch
let ifinal_na = ifinal*1e9
echo "dvbe_op_mv = $&dvbe"
echo "dvbe_ideal_mv = $&dvbe_ideal"
echo "core_current_op_na = $&ifinal_na"
let conducting = abs(dvbe/dvbe_ideal - 1) lt 0.1
set final = $&ifinal
set conducting = $&conducting

* ramp from zero
tran 0.1u 1m
let err = abs(vcore#branch/$final - 1)
let outside = err gt 0.01
let tout = outside*time
let settle = vecmax(tout)*1e6
let iend_na = vcore#branch[length(time) - 1]*1e9
echo "core_current_end_na = $&iend_na"

* A run that never reaches the conducting state prints no settle_us, so
* its row fails as missing rather than passing on a leakage level.
if $conducting
  echo "settle_us = $&settle"
else
  echo "ptat_startup: operating point is not the conducting state"
end
.endc
.end
