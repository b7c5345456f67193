* comparator_decision: decisions at +-0.4 mV and +-0.8 mV on y1 with the real phases
* ----------------------------------------------------------------------------
* comparator_decision.sp  Comparator decisions at a small input
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
* clk is high at the operating point (ph2) and falls at 5 us. The first
* decision, from the operating point, is not judged. The eight judged
* decisions follow at 15 us to 85 us, and y1 swaps sign in each ph2, so
* each follows the opposite one.
vdda   vdda    0 {vdd}
vddd   vddd    0 {vddd}
vclk   clk_src 0 pulse({vddd} 0 5u 1n 1n 4.999u 10u)
rclk   clk_src clk 1k

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* y1 and y2 sit near the output common modes of int1 and int2 at tt.
* y1p - y1n steps through +0.4, -0.4, +0.8 and -0.8 mV twice, first with y2
* flat and then with y2p - y2n = y1p - y1n, as in bypass. The source
* resistance stands for an OTA output in feedback, and each step ramps over
* 1 us early in ph2, while the comparator tracks.
.param y1cm = 0.67
.param y2cm = 0.60
.param da   = 0.2m
.param db   = 0.4m
vy1p   y1p_src 0 pwl(0 {y1cm - db}
+      10.5u {y1cm - db} 11.5u {y1cm + da} 20.5u {y1cm + da} 21.5u {y1cm - da}
+      30.5u {y1cm - da} 31.5u {y1cm + db} 40.5u {y1cm + db} 41.5u {y1cm - db}
+      50.5u {y1cm - db} 51.5u {y1cm + da} 60.5u {y1cm + da} 61.5u {y1cm - da}
+      70.5u {y1cm - da} 71.5u {y1cm + db} 80.5u {y1cm + db} 81.5u {y1cm - db})
vy1n   y1n_src 0 pwl(0 {y1cm + db}
+      10.5u {y1cm + db} 11.5u {y1cm - da} 20.5u {y1cm - da} 21.5u {y1cm + da}
+      30.5u {y1cm + da} 31.5u {y1cm - db} 40.5u {y1cm - db} 41.5u {y1cm + db}
+      50.5u {y1cm + db} 51.5u {y1cm - da} 60.5u {y1cm - da} 61.5u {y1cm + da}
+      70.5u {y1cm + da} 71.5u {y1cm - db} 80.5u {y1cm - db} 81.5u {y1cm + db})
vy2p   y2p_src 0 pwl(0 {y2cm}
+      50.5u {y2cm} 51.5u {y2cm + da} 60.5u {y2cm + da} 61.5u {y2cm - da}
+      70.5u {y2cm - da} 71.5u {y2cm + db} 80.5u {y2cm + db} 81.5u {y2cm - db})
vy2n   y2n_src 0 pwl(0 {y2cm}
+      50.5u {y2cm} 51.5u {y2cm - da} 60.5u {y2cm - da} 61.5u {y2cm + da}
+      70.5u {y2cm + da} 71.5u {y2cm - db} 80.5u {y2cm - db} 81.5u {y2cm + db})
ry1p   y1p_src cy1p 1meg
ry1n   y1n_src cy1n 1meg
ry2p   y2p_src cy2p 1meg
ry2n   y2n_src cy2n 1meg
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
xint1  vdda 0 ve1 ve5 ve5r y1p y1n sump sumn pbias
+      ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db pre preb run runb
+      kb4 kb3 kb2 kb1 kb0 kbb4 kbb3 kbb2 kbb1 kbb0 guard guardb pol polb chop chopb
+      cds cdsb clr clrn idle idleb tvcm tsum rf rfb int1
xint2  vdda vddd 0 y1p y1n y2p y2n pbias
+      ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst2 bypass int2
xclk   vdda vddd 0 pbias clk
+      ph1e ph2e ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db pre preb run runb late clk_ctl
+      kbi4 kbi3 kbi2 kbi1 kbi0 guardi poli chopi coarsei rst1i rst2i bypassi
+      kb4 kb3 kb2 kb1 kb0 guard pol chop coarse rst1 rst2 bypass
+      kbb4 kbb3 kbb2 kbb1 kbb0 guardb polb chopb
+      cds cdsb clr clrn idle idleb tvcm tsum rf rfb clkgen

cw_pbias  pbias   0 50f
cw_ve1    ve1     0 30f
cw_ve5    ve5     0 30f
cw_ve5r   ve5r    0 30f
cw_y1p    y1p     0 20f
cw_y1n    y1n     0 20f
cw_y2p    y2p     0 10f
cw_y2n    y2n     0 10f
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
cw_kb4    kb4     0 20f
cw_kb3    kb3     0 20f
cw_kb2    kb2     0 20f
cw_kb1    kb1     0 20f
cw_kb0    kb0     0 20f
cw_guard  guard   0 20f
cw_pol    pol     0 20f
cw_chop   chop    0 20f
cw_rst2   rst2    0 10f
cw_bypass bypass  0 10f
cw_kbb4   kbb4    0 10f
cw_kbb3   kbb3    0 10f
cw_kbb2   kbb2    0 10f
cw_kbb1   kbb1    0 10f
cw_kbb0   kbb0    0 10f
cw_guardb guardb  0 10f
cw_polb   polb    0 10f
cw_chopb  chopb   0 10f
cw_cds    cds     0 10f
cw_cdsb   cdsb    0 10f
cw_clr    clr     0 10f
cw_clrn   clrn    0 10f
cw_idle   idle    0 10f
cw_idleb  idleb   0 10f
cw_tvcm   tvcm    0 10f
cw_tsum   tsum    0 10f
cw_rf     rf      0 10f
cw_rfb    rfb     0 10f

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
tran 10n 89u 0 2n

let half  = v(vddd)[0]/2
let halfa = v(vdda)[0]/2
let split = abs(v(xcmp.win) - v(xcmp.lose)) gt halfa
let high  = v(bs) gt halfa

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
* The latch fires two long inverters after ph1db falls, and clk_ctl takes bs
* in ph1. A decision is complete once the latch outputs have split by half
* the supply and bs no longer changes before clk_ctl. bs is 1 for a positive
* input, which comes in the odd cycles. Each measure is removed first, so
* that a failed one leaves no figure.
let cycle           = 1
let decision_ns     = 0
let wrong_decisions = 0
repeat 8
  let t_from = cycle*10u + 4u
  unlet strobe ctl bs_ctl
  meas tran strobe when v(ph1db)=$&half fall=1 from=$&t_from
  meas tran ctl    when v(clk_ctl)=$&half rise=1 from=$&t_from
  meas tran bs_ctl find v(bs) at=ctl

  let window   = (time gt strobe) * (time lt ctl)
  let final    = bs_ctl gt halfa
  let t_split  = vecmin(window*split*time + (1 - window*split)*1)
  let t_change = vecmax(window*abs(high - final)*time)
  let t_done   = (t_split + t_change + abs(t_split - t_change))/2
  let took_ns  = (t_done - strobe)*1e9
  let expected = cycle - 2*floor(cycle/2)
  echo "decision_bit_$&cycle = $&final"
  echo "decision_ns_$&cycle = $&took_ns"

  let wrong_decisions = wrong_decisions + abs(final - expected)
  let decision_ns     = (decision_ns + took_ns + abs(decision_ns - took_ns))/2
  let cycle = cycle + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "wrong_decisions = $&wrong_decisions"
echo "decision_ns = $&decision_ns"
rusage all
.endc
.end
