* ota2_ac: second-integrator loop gain in the integration phase
* ----------------------------------------------------------------------------
* ota2_ac.sp  Second-integrator OTA under its integration load
* ----------------------------------------------------------------------------
vdd    vdda 0 {vdd}
vddd   vddd 0 {vddd}

* bias, first-integrator output held at its common mode
xptat  vdda 0 pbias pbias ptat_gen
xcore  vdda 0 pbias ve1 ve5 ve5r bipolar_core
vy1p   y1p 0 0.6
vy1n   y1n 0 0.6

* integration phase, no reset, no bypass
vph1   ph1   0 0
vph1b  ph1b  0 {vddd}
vph2   ph2   0 {vddd}
vph2b  ph2b  0 0
vph1d  ph1d  0 0
vph1db ph1db 0 {vddd}
vph2d  ph2d  0 {vddd}
vph2db ph2db 0 0
vrst   rst2  0 0
vbyp   bypass 0 0

xint2  vdda vddd 0 y1p y1n y2p y2n pbias ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst2 bypass int2
xcmp   vdda 0 y1p y1n y2p y2n ph1 ph1b ph2 ph2b ph1db bs comparator

* DC paths that exist only here: Cint2 bridged, and the CMFB node held
* where the switched-capacitor loop settles, pbias + output CM - vcm
lint1  xint2.g2p xint2.o2n 1e12
lint2  xint2.g2n xint2.o2p 1e12
ecm    cmref 0 vol = 'max(0.3, v(pbias) + (v(xint2.o2p) + v(xint2.o2n))/2 - v(xint2.vcm))'
lcm    xint2.cmfb cmref 1e12

* forcing capacitors; one pair is shorted per run
cfgp   xint2.g2p gp 1e-18
cfgn   xint2.g2n gn 1e-18
vgp    gp 0 dc 0 ac 0.5
vgn    gn 0 dc 0 ac -0.5
cfop   xint2.o2p op 1e-18
cfon   xint2.o2n on 1e-18
vop    op 0 dc 0 ac 0.5
von    on 0 dc 0 ac -0.5

.control
op
echo "o2_cm_v = $&v(xint2.o2p) vcm = $&v(xint2.vcm) tail = $&v(xint2.tail) cmfb = $&v(xint2.cmfb) pbias = $&v(pbias)"

* open-loop gain, gates driven
alter cfgp = 1
alter cfgn = 1
ac dec 20 1 1g
let gain = (v(xint2.o2p) - v(xint2.o2n))/(v(xint2.g2p) - v(xint2.g2n))

* feedback factor, outputs driven
alter cfgp = 1e-18
alter cfgn = 1e-18
alter cfop = 1
alter cfon = 1
ac dec 20 1 1g
let beta = (ac2.v(xint2.g2n) - ac2.v(xint2.g2p))/(ac2.v(xint2.o2p) - ac2.v(xint2.o2n))

setplot ac1
let loop = gain*ac2.beta
let mag = db(loop)
let ph = 180*cph(loop)/pi
meas ac loop_gain_low_db find mag at=1
meas ac ph_unity find ph when mag=0 fall=1
meas ac f_unity when mag=0 fall=1
let pm = 180 + ph_unity
let a0 = db(gain)
meas ac ota_gain_db find a0 at=1
echo "phase_margin_deg = $&pm"
.endc
.end
