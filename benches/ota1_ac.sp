ota1_ac bench
* ----------------------------------------------------------------------------
* ota1_ac.sp  first-integrator OTA gain and loop phase margin
* ----------------------------------------------------------------------------
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdda   vdda  0  {vdd}
vddd   vddd  0  {vddd}
xptat  vdda  0  pbias  pbias  ptat_gen

xcore  vdda  0  pbias  ve1  ve5  ve5r  bipolar_core

* ----------------------------------------------------------------------------
* Controls held in ph2 of a fine cycle, kb = 14
* ----------------------------------------------------------------------------

vph1     ph1     0  0
vph1b    ph1b    0  {vddd}
vph2     ph2     0  {vddd}
vph2b    ph2b    0  0
vph1d    ph1d    0  0
vph1db   ph1db   0  {vddd}
vph2d    ph2d    0  {vddd}
vph2db   ph2db   0  0
vpre     pre     0  0
vpreb    preb    0  {vddd}
vrun     run     0  {vddd}
vrunb    runb    0  0
vkb4     kb4     0  0
vkb3     kb3     0  {vddd}
vkb2     kb2     0  {vddd}
vkb1     kb1     0  {vddd}
vkb0     kb0     0  0
vkbb4    kbb4    0  {vddd}
vkbb3    kbb3    0  0
vkbb2    kbb2    0  0
vkbb1    kbb1    0  0
vkbb0    kbb0    0  {vddd}
vguard   guard   0  0
vguardb  guardb  0  {vddd}
vpol     pol     0  0
vpolb    polb    0  {vddd}
vchop    chop    0  0
vchopb   chopb   0  {vddd}
vcds     cds     0  0
vcdsb    cdsb    0  {vddd}
vclr     clr     0  0
vclrn    clrn    0  {vddd}
vidle    idle    0  0
vidleb   idleb   0  {vddd}
vtvcm    tvcm    0  0
vtsum    tsum    0  {vddd}
vrf      rf      0  0
vrfb     rfb     0  {vddd}
vrst2    rst2    0  0
vbypass  bypass  0  0

* int1 alone on vdda1, for its own current
vint1 vdda vdda1 0
xint1 vdda1 0 ve1 ve5 ve5r y1p y1n sump sumn pbias
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db pre preb run runb
+ kb4 kb3 kb2 kb1 kb0 kbb4 kbb3 kbb2 kbb1 kbb0 guard guardb pol polb chop chopb
+ cds cdsb clr clrn idle idleb tvcm tsum rf rfb int1

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------

xint2  vdda vddd 0 y1p y1n y2p y2n pbias ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst2 bypass int2
xcmp   vdda 0 y1p y1n y2p y2n ph1 ph1b ph2 ph2b ph1db bs comparator

* ----------------------------------------------------------------------------
* Bench-only DC paths
* ----------------------------------------------------------------------------

* Summing nodes go to vcm, not across Cint1, because the inputs sit 0.27 V below y1.
lyp  y1p          xint1.vcmo  1e15
lyn  y1n          xint1.vcmo  1e15
lcm  xint1.cmfb   xint1.vbn   1e15
lsp  sump         xint1.vcm   1e15
lsn  sumn         xint1.vcm   1e15

* Cl floats in fine steps, and took its charge at the last refresh from vcm.
llp  xint1.lsp    xint1.vcm   1e15
lln  xint1.lsn    xint1.vcm   1e15

* int2 as in ota2_ac: Cint2 bridged, its CMFB node where its loop settles
lg2p xint2.g2p    xint2.o2n   1e15
lg2n xint2.g2n    xint2.o2p   1e15
ecm2 cm2ref 0 vol = 'max(0.3, v(pbias) + (v(xint2.o2p) + v(xint2.o2n))/2 - v(xint2.vcm))'
lcm2 xint2.cmfb   cm2ref      1e15

* ----------------------------------------------------------------------------
* Excitation
* ----------------------------------------------------------------------------

* gates pinned through 1 F for the forward gain, output current for beta
vacp  acp  0  dc 0 ac 0.5
vacn  acn  0  dc 0 ac -0.5
cgp   acp  xint1.gp  1
cgn   acn  xint1.gn  1
iyp   0    y1p  dc 0 ac 0
iyn   0    y1n  dc 0 ac 0

.control
op
let int1_supply_ua = 1e6*i(vint1)
echo "int1_supply_ua = $&int1_supply_ua"

* forward gain from the gates to y1
ac dec 20 0.001 1e8
let fwd = (v(y1p)-v(y1n))/(v(xint1.gp)-v(xint1.gn))
let fwd_db = db(fwd)
meas ac gain_low find fwd_db at=0.01
setplot ac1

* feedback factor with the gates released
alter cgp 1e-18
alter cgn 1e-18
alter iyp acmag=1
alter iyn acmag=-1
ac dec 20 0.001 1e8
let beta = (v(xint1.gp)-v(xint1.gn))/(v(y1p)-v(y1n))

* loop gain and margin at the last crossing
let loop = -ac1.fwd*beta
let loop_db = db(loop)
let loop_deg = 180/pi*ph(loop)
meas ac f_cross when loop_db=0 cross=last
meas ac phase_cross find loop_deg at=f_cross
let phase_margin_deg = 180+phase_cross
let f_cross_khz = f_cross/1e3
echo "dc_gain_db = $&ac1.gain_low"
echo "phase_margin_deg = $&phase_margin_deg"
echo "f_cross_khz = $&f_cross_khz"
.endc
.end
