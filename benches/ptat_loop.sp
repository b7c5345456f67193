* ptat_loop: PTAT generator loop gain, broken at pmirror
* ----------------------------------------------------------------------------
* ptat_loop.sp  Loop gain of the PTAT generator
* ----------------------------------------------------------------------------
vdd    vdda 0 {vdd}

* loop break: DC closed through L, AC driven through C
xptat  vdda 0 pbias pmirror ptat_gen
lbreak pbias pmirror 1e9
cinj   pmirror inj 1
vinj   inj 0 dc 0 ac 1

* next stage
xcore  vdda 0 pbias ve1 ve5 ve5r bipolar_core
cwire  pbias 0 20f

.control
op
let dvbe = (v(ve5) - v(ve1))*1e3
echo "dvbe_op_mv = $&dvbe"
ac dec 20 0.01 100meg
let loop = -v(pbias)/v(pmirror)
let mag  = db(loop)
let ph   = 180*cph(loop)/pi
meas ac loop_gain_db find mag at=0.01
meas ac unity_hz when mag=0 fall=1
meas ac ph_unity find ph when mag=0 fall=1
let pm = 180 + ph_unity
echo "phase_margin_deg = $&pm"
.endc
.end
