* ----------------------------------------------------------------------------
* clkgen.spice  phase generator, precharge timer and switch drivers
* ----------------------------------------------------------------------------
.subckt clkgen vdda vddd vssa pbias clk ph1 ph2 pre strobe clk_ctl
+ kbi4 kbi3 kbi2 kbi1 kbi0 guardi poli chopi coarsebi rst1bi rst2bi bypassbi
+ kb4 kb3 kb2 kb1 kb0 guard pol chop coarse rst1 rst2 bypass

* clock input
xclkb  clkb    clk     vddd  vssa  sg13g2_inv_1  ; only gate on the slow bench edge
xclkr  clkr    clkb    vddd  vssa  sg13g2_inv_1

* sink bias
* Every delay current is sunk by NMOS mirrors from two local diodes, so the
* clock-rate charge kicks of the delay stages land on nbias and nfast, not on pbias.
xmbp   nbias   pbias   vdda  vdda  sg13_lv_pmos w=1u    l=10u   ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; quarter unit, 29 nA static
xmbn   nbias   nbias   vssa  vssa  sg13_lv_nmos w=2u    l=2u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; shorter than its 4u sinks, see timers
xmbc   nbias   vssa    cap_cmim w=20u l=20u                                                                 ; 600 fF holds nbias through precharge kicks
xmfp   nfast   pbias   vdda  vdda  sg13_lv_pmos w=1u    l=10u   ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; quarter unit, 29 nA static
xmfn   nfast   nfast   vssa  vssa  sg13_lv_nmos w=0.7u  l=0.5u  ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u  ; same L as the fast sinks
xmfc   nfast   vssa    cap_cmim w=14u l=14u                                                                 ; 300 fF against switch kicks

* non-overlap latch
xnand1 a1      clkb    s2b   vddd  vssa  sg13g2_nand2_1
xnand2 a2      clkr    s1b   vddd  vssa  sg13g2_nand2_1
xout1  ph1     a1      vddd  vssa  sg13g2_inv_2  ; drives the ph1 switch logic of int1 and int2
xout2  ph2     a2      vddd  vssa  sg13g2_inv_2  ; drives the ph2 switch logic of int1 and int2

* starved delay, ph1 side
xs1p   s1      a1      vddd  vddd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; fast reset edge
xs1n   s1      nfast   y1    vssa  sg13_lv_nmos w=1.8u  l=0.5u  ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u  ; 2.6x nfast, sets the 9 to 20 ns gap
xs1w   y1      a1      vssa  vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; source switch keeps s1 free of charge sharing
xs1bp  s1b     s1      vddd  vddd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum load on s1
xs1bn  s1b     s1      vssa  vssa  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum load on s1

* starved delay, ph2 side
xs2p   s2      a2      vddd  vddd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; fast reset edge
xs2n   s2      nfast   y2    vssa  sg13_lv_nmos w=1.8u  l=0.5u  ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u  ; 2.6x nfast, sets the 9 to 20 ns gap
xs2w   y2      a2      vssa  vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; source switch keeps s2 free of charge sharing
xs2bp  s2b     s2      vddd  vddd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum load on s2
xs2bn  s2b     s2      vssa  vssa  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum load on s2

* strobe
xstb   strobe  ph1     pre   vddd  vssa  sg13g2_and2_1  ; first pre of ph1 only, so low at DC

* timer common
* Both timers are precharged in every non-overlap gap and then discharged by an
* always-on sink, so no current flows once a ramp has ended. The sinks are twice
* as long as the nbias diode. The lower threshold of the longer device raises the
* mirror ratio at cold, so the delays spread about 1.3x over the corners, not 2.9x.
* The latches act on tci and tpi, not on the ramp nodes, because a latch on a
* ramp capacitor flipped up to 20 % early in ngspice at long time steps.
xgap   gap     ph1     ph2   vddd  vssa  sg13g2_nor2_1
xgapb  gapb    gap     vddd  vssa  sg13g2_inv_1

* clk_ctl timer
xcpre  tc      gapb    vddd  vddd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; recharges tc well inside a 9 ns gap
xcsnk  tc      nbias   vssa  vssa  sg13_lv_nmos w=4u    l=4u    ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  ; W/L of xmbn, 16 um2 for matching
xccap  tc      vssa    cap_cmim w=5.1u l=5.1u                                                               ; 40 fF for about 350 ns
xctp   tci     tc      vddd  vddd  sg13_lv_pmos w=0.15u l=4u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak, puts the trip near Vtn
xctn   tci     tc      vssa  vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; strong, puts the trip near Vtn
xcip   tcb     tci     vddd  vddd  sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long, limits crowbar on the slow tci
xcin   tcb     tci     vssa  vssa  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long, limits crowbar on the slow tci
xcfb   tci     tcb     vddd  vddd  sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak latch, xctn must win at precharge
xcout  clk_ctl a1      tcb   vddd  vssa  sg13g2_nor2_1  ; rises in ph1 only

* precharge timer
xppre  tp      gapb    vddd  vddd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; recharges tp well inside a 9 ns gap
xpsnk  tp      nbias   vssa  vssa  sg13_lv_nmos w=4u    l=4u    ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  ; W/L of xmbn, 16 um2 for matching
xpcap  tp      vssa    cap_cmim w=9.8u l=9.8u                                                               ; 145 fF for about 1.2 us
xptp   tpi     tp      vddd  vddd  sg13_lv_pmos w=0.15u l=4u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak, puts the trip near Vtn
xptn   tpi     tp      vssa  vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; strong, puts the trip near Vtn
xpip   tpb     tpi     vddd  vddd  sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long, limits crowbar on the slow tpi
xpin   tpb     tpi     vssa  vssa  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long, limits crowbar on the slow tpi
xpfb   tpi     tpb     vddd  vddd  sg13_lv_pmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak latch, xptn must win at precharge
xpre   pre     tpb     vddd  vssa  sg13g2_buf_1  ; rises inside the gap, so each phase starts under pre

* control drivers
xbkb4  kb4     kbi4    vddd  vssa  sg13g2_buf_1  ; buf_1 for about 20 fF of switch logic
xbkb3  kb3     kbi3    vddd  vssa  sg13g2_buf_1
xbkb2  kb2     kbi2    vddd  vssa  sg13g2_buf_1
xbkb1  kb1     kbi1    vddd  vssa  sg13g2_buf_1
xbkb0  kb0     kbi0    vddd  vssa  sg13g2_buf_1
xbgrd  guard   guardi  vddd  vssa  sg13g2_buf_1
xbpol  pol     poli    vddd  vssa  sg13g2_buf_1
xbchop chop    chopi   vddd  vssa  sg13g2_buf_1
* active-low inputs, so that a controller still at zero reads as idle
xbcrs  coarse  coarsebi vddd vssa  sg13g2_inv_1
xbrst1 rst1    rst1bi  vddd  vssa  sg13g2_inv_1
xbrst2 rst2    rst2bi  vddd  vssa  sg13g2_inv_1
xbbyp  bypass  bypassbi vddd vssa  sg13g2_inv_1

.ends clkgen
