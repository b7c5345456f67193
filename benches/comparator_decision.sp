* comparator_decision: decisions at +-2 mV on y1 with the real phases
* ----------------------------------------------------------------------------
* comparator_decision.sp  Comparator decisions at a small input
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
* clk is high at the operating point (ph2) and falls at 5 us. The first
* decision, from the operating point, is not judged. y1 then swaps sign in
* each ph2, so the decisions at 15 us and 25 us each follow the opposite one.
vdda   vdda    0 {vdd}
vddd   vddd    0 {vddd}
vclk   clk_src 0 pulse({vddd} 0 5u 1n 1n 4.999u 10u)
rclk   clk_src clk 1k

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* y1 and y2 sit near the output common modes of int1 and int2 at tt, with
* y2 flat and y1p - y1n = +-2 dy. The source resistance stands for an OTA
* output in feedback, and each swap ramps over 1 us early in ph2, while the
* comparator tracks.
.param y1cm = 0.67
.param y2cm = 0.60
.param dy   = 1m
vy1p   y1p_src 0 pwl(0 {y1cm + dy} 10.5u {y1cm + dy} 11.5u {y1cm - dy} 20.5u {y1cm - dy} 21.5u {y1cm + dy})
vy1n   y1n_src 0 pwl(0 {y1cm - dy} 10.5u {y1cm - dy} 11.5u {y1cm + dy} 20.5u {y1cm + dy} 21.5u {y1cm - dy})
vy2    y2_src  0 {y2cm}
ry1p   y1p_src cy1p 1meg
ry1n   y1n_src cy1n 1meg
ry2p   y2_src  cy2p 1meg
ry2n   y2_src  cy2n 1meg
cy1pw  cy1p    0 20f
cy1nw  cy1n    0 20f
cy2pw  cy2p    0 10f
cy2nw  cy2n    0 10f

* ----------------------------------------------------------------------------
* Comparator under test
* ----------------------------------------------------------------------------
xcmp   vdda 0 cy1p cy1n cy2p cy2n ph1 ph1b ph2 ph2b ph1db bs comparator

* controller input
cw_bs  bs      0 5f
cbs    bs      0 2f

* ----------------------------------------------------------------------------
* Phase source and its loads
* ----------------------------------------------------------------------------
* clkgen drives the comparator with int1, int2 and the bias blocks on its
* phases, wired as in the top level with its estimated wire loads, and the
* controller's outputs at zero (idle). int1 and int2 feed nothing here.
vidle  idle_src 0 0
rkbi4  idle_src kbi4    10k
rkbi3  idle_src kbi3    10k
rkbi2  idle_src kbi2    10k
rkbi1  idle_src kbi1    10k
rkbi0  idle_src kbi0    10k
rguard idle_src guardi  10k
rpol   idle_src poli    10k
rchop  idle_src chopi   10k
rcrs   idle_src coarsei 10k
rrst1  idle_src rst1i   10k
rrst2  idle_src rst2i   10k
rbyp   idle_src bypassi 10k

xptat  vdda 0 pbias pbias ptat_gen
xcore  vdda 0 pbias ve1 ve5 ve5r bipolar_core
xint1  vdda vddd 0 ve1 ve5 ve5r y1p y1n sump sumn pbias
+      ph1e ph2e ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db pre preb run runb late
+      kb4 kb3 kb2 kb1 kb0 guard pol chop coarse rst1 int1
xint2  vdda vddd 0 y1p y1n y2p y2n pbias
+      ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst2 bypass int2
xclk   vdda vddd 0 pbias clk
+      ph1e ph2e ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db pre preb run runb late clk_ctl
+      kbi4 kbi3 kbi2 kbi1 kbi0 guardi poli chopi coarsei rst1i rst2i bypassi
+      kb4 kb3 kb2 kb1 kb0 guard pol chop coarse rst1 rst2 bypass clkgen

cw_pbias  pbias   0 50f
cw_ve1    ve1     0 30f
cw_ve5    ve5     0 30f
cw_ve5r   ve5r    0 30f
cw_y1p    y1p     0 20f
cw_y1n    y1n     0 20f
cw_y2p    y2p     0 10f
cw_y2n    y2n     0 10f
cw_ph1e   ph1e    0 10f
cw_ph2e   ph2e    0 10f
cw_ph1    ph1     0 30f
cw_ph1b   ph1b    0 30f
cw_ph2    ph2     0 30f
cw_ph2b   ph2b    0 30f
cw_ph1d   ph1d    0 30f
cw_ph1db  ph1db   0 30f
cw_ph2d   ph2d    0 20f
cw_ph2db  ph2db   0 20f
cw_pre    pre     0 10f
cw_preb   preb    0 10f
cw_run    run     0 10f
cw_runb   runb    0 10f
cw_clkctl clk_ctl 0 10f
cw_late   late    0 10f
cw_kb4    kb4     0 20f
cw_kb3    kb3     0 20f
cw_kb2    kb2     0 20f
cw_kb1    kb1     0 20f
cw_kb0    kb0     0 20f
cw_guard  guard   0 20f
cw_pol    pol     0 20f
cw_chop   chop    0 20f
cw_coarse coarse  0 20f
cw_rst1   rst1    0 20f
cw_rst2   rst2    0 10f
cw_bypass bypass  0 10f

.options method=gear reltol=1e-4 cshunt=1e-17

* Operating point guess, as in the conversion deck
.nodeset v(pbias)={vdd - 0.4} v(xptat.va)=0.65 v(xptat.vb)=0.65 v(ve1)=0.65
.nodeset v(ph1e)=0 v(ph1)=0 v(ph1b)={vddd} v(ph1d)=0 v(ph1db)={vddd}
.nodeset v(ph2e)={vddd} v(ph2)={vddd} v(ph2b)=0 v(ph2d)={vddd} v(ph2db)=0

.control
save bs clk_ctl ph1db xcmp.win xcmp.lose vdda vddd
* Steps of at most 2 ns throughout, because a step that spans a timer's trip
* can end in 'timestep too small'. The conversion deck limits the step only
* around the trips.
tran 10n 29u 0 2n

let half  = v(vddd)[0]/2
let halfa = v(vdda)[0]/2

* ----------------------------------------------------------------------------
* Strobe and controller edges
* ----------------------------------------------------------------------------
* The latch fires two long inverters after ph1db falls.
meas tran strobe_neg when v(ph1db)=$&half fall=1 from=14u
meas tran ctl_neg    when v(clk_ctl)=$&half rise=1 from=14u
meas tran strobe_pos when v(ph1db)=$&half fall=1 from=24u
meas tran ctl_pos    when v(clk_ctl)=$&half rise=1 from=24u
meas tran bs_neg     find v(bs) at=ctl_neg
meas tran bs_pos     find v(bs) at=ctl_pos

* ----------------------------------------------------------------------------
* Decision times
* ----------------------------------------------------------------------------
* A decision is complete once the latch outputs have split by half the
* supply and bs no longer changes before clk_ctl. A negative decision leaves
* bs low throughout, so the split alone times it.
let split = abs(v(xcmp.win) - v(xcmp.lose)) gt halfa
let high  = v(bs) gt halfa

let window   = (time gt strobe_neg) * (time lt ctl_neg)
let final    = bs_neg gt halfa
let t_split  = vecmin(window*split*time + (1 - window*split)*1)
let t_change = vecmax(window*abs(high - final)*time)
let t_done   = (t_split + t_change + abs(t_split - t_change))/2
let decision_neg_ns = (t_done - strobe_neg)*1e9

let window   = (time gt strobe_pos) * (time lt ctl_pos)
let final    = bs_pos gt halfa
let t_split  = vecmin(window*split*time + (1 - window*split)*1)
let t_change = vecmax(window*abs(high - final)*time)
let t_done   = (t_split + t_change + abs(t_split - t_change))/2
let decision_pos_ns = (t_done - strobe_pos)*1e9

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* bs is 1 when y2 + 2 y1 is positive
let bs_neg_bit      = bs_neg gt halfa
let bs_pos_bit      = bs_pos gt halfa
let wrong_decisions = bs_neg_bit + (1 - bs_pos_bit)
let decision_ns     = (decision_neg_ns + decision_pos_ns + abs(decision_neg_ns - decision_pos_ns))/2
echo "bs_negative_input = $&bs_neg_bit"
echo "bs_positive_input = $&bs_pos_bit"
echo "decision_negative_ns = $&decision_neg_ns"
echo "decision_positive_ns = $&decision_pos_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "decision_ns = $&decision_ns"
rusage all
.endc
.end
