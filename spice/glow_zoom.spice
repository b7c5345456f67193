* ----------------------------------------------------------------------------
* glow_zoom.spice  Top level, wiring of the analog blocks
* ----------------------------------------------------------------------------
.subckt glow_zoom vdda vddd vssa clk clk_ctl bs
+ kbi4 kbi3 kbi2 kbi1 kbi0 guardi poli chopi coarsei rst1i rst2i bypassi

* ----------------------------------------------------------------------------
* Bias and sensing
* ----------------------------------------------------------------------------
xptat   vdda vssa pbias pbias ptat_gen
xcore   vdda vssa pbias ve1 ve5 ve5r bipolar_core

* ----------------------------------------------------------------------------
* Loop filter and quantiser
* ----------------------------------------------------------------------------
xint1   vdda vssa ve1 ve5 ve5r y1p y1n sump sumn pbias
+       ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db pre preb run runb
+       kb4 kb3 kb2 kb1 kb0 kbb4 kbb3 kbb2 kbb1 kbb0 guard guardb pol polb chop chopb
+       cds cdsb clr clrn idle idleb tvcm tsum rf rfb int1
xint2   vdda vddd vssa y1p y1n y2p y2n pbias
+       ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst2 bypass int2
xcmp    vdda vssa y1p y1n y2p y2n ph1 ph1b ph2 ph2b ph1db bs comparator

* ----------------------------------------------------------------------------
* Clocks and switch drivers
* ----------------------------------------------------------------------------
xclk    vdda vddd vssa pbias clk
+       ph1e ph2e ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db pre preb run runb late clk_ctl
+       kbi4 kbi3 kbi2 kbi1 kbi0 guardi poli chopi coarsei rst1i rst2i bypassi
+       kb4 kb3 kb2 kb1 kb0 guard pol chop coarse rst1 rst2 bypass
+       kbb4 kbb3 kbb2 kbb1 kbb0 guardb polb chopb
+       cds cdsb clr clrn idle idleb tvcm tsum rf rfb clkgen

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Runs between the blocks only. The wiring inside int1 comes from its
* extraction, so a line that serves int1 alone keeps just the hop from
* clkgen to int1's edge. The phases also run to int2 and the comparator.
cw_pbias  pbias  vssa 30f
cw_ve1    ve1    vssa 20f
cw_ve5    ve5    vssa 20f
cw_ve5r   ve5r   vssa 20f
cw_y1p    y1p    vssa 10f
cw_y1n    y1n    vssa 10f
cw_y2p    y2p    vssa 10f
cw_y2n    y2n    vssa 10f
cw_ph1    ph1    vssa 20f
cw_ph1b   ph1b   vssa 20f
cw_ph2    ph2    vssa 20f
cw_ph2b   ph2b   vssa 20f
cw_ph1d   ph1d   vssa 20f
cw_ph1db  ph1db  vssa 20f
cw_ph2d   ph2d   vssa 15f
cw_ph2db  ph2db  vssa 15f
cw_pre    pre    vssa 10f
cw_preb   preb   vssa 10f
cw_run    run    vssa 10f
cw_runb   runb   vssa 10f
cw_clkctl clk_ctl vssa 10f
cw_bs     bs     vssa 5f
cw_kb4    kb4    vssa 10f
cw_kb3    kb3    vssa 10f
cw_kb2    kb2    vssa 10f
cw_kb1    kb1    vssa 10f
cw_kb0    kb0    vssa 10f
cw_guard  guard  vssa 10f
cw_pol    pol    vssa 10f
cw_chop   chop   vssa 10f
cw_rst2   rst2   vssa 10f
cw_bypass bypass vssa 10f
cw_kbb4   kbb4   vssa 10f
cw_kbb3   kbb3   vssa 10f
cw_kbb2   kbb2   vssa 10f
cw_kbb1   kbb1   vssa 10f
cw_kbb0   kbb0   vssa 10f
cw_guardb guardb vssa 10f
cw_polb   polb   vssa 10f
cw_chopb  chopb  vssa 10f
cw_cds    cds    vssa 10f
cw_cdsb   cdsb   vssa 10f
cw_clr    clr    vssa 10f
cw_clrn   clrn   vssa 10f
cw_idle   idle   vssa 10f
cw_idleb  idleb  vssa 10f
cw_tvcm   tvcm   vssa 10f
cw_tsum   tsum   vssa 10f
cw_rf     rf     vssa 10f
cw_rfb    rfb    vssa 10f

.ends glow_zoom
