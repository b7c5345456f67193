* ----------------------------------------------------------------------------
* clkgen.spice  Four-phase clock, timers, control drivers and switch decode
* ----------------------------------------------------------------------------
.subckt clkgen vdda vddd vssa pbias clk
+ ph1e ph2e ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db pre preb run runb late clk_ctl
+ kbi4 kbi3 kbi2 kbi1 kbi0 guardi poli chopi coarsei rst1i rst2i bypassi
+ kb4 kb3 kb2 kb1 kb0 guard pol chop coarse rst1 rst2 bypass
+ kbb4 kbb3 kbb2 kbb1 kbb0 guardb polb chopb
+ cds cdsb clr clrn idle idleb tvcm tsum rf rfb

* ----------------------------------------------------------------------------
* Non-overlapping phases
* ----------------------------------------------------------------------------
* Each side is a NOR and four inverters. The NOR output (ph1e, ph2e) sets the
* top plates of int1 through one gate pair of the switch decode, the phase
* two inverters later (ph1, ph2) drives the other early switches, and the
* delayed phase (ph1d, ph2d) two inverters after that drives every bottom
* plate. A rail
* gate at 0.6 V to 0.74 V turns off at the very start of its edge, so at the
* end of ph2 the bottom plates still let go tens of picoseconds before the
* top plates. A side starts only once the other's delayed phase has fallen.
xclkb  clkb    clk     vddd  vssa  sg13g2_inv_1

xnor1  ph1e    clk     ph2d  vddd  vssa  sg13g2_nor2_1
xi11   ph1b    ph1e    vddd  vssa  sg13g2_inv_1
xi12   ph1     ph1b    vddd  vssa  sg13g2_inv_2
xi13   ph1db   ph1     vddd  vssa  sg13g2_inv_1
xi14   ph1d    ph1db   vddd  vssa  sg13g2_inv_2

xnor2  ph2e    clkb    ph1d  vddd  vssa  sg13g2_nor2_1
xi21   ph2b    ph2e    vddd  vssa  sg13g2_inv_1
xi22   ph2     ph2b    vddd  vssa  sg13g2_inv_2
xi23   ph2db   ph2     vddd  vssa  sg13g2_inv_1
xi24   ph2d    ph2db   vddd  vssa  sg13g2_inv_2

* ----------------------------------------------------------------------------
* Timer bias
* ----------------------------------------------------------------------------
xmbp   nbias   pbias   vdda  vdda  sg13_lv_pmos w=1u    l=10u   ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; quarter unit, 25 nA
xmbn   nbias   nbias   vssa  vssa  sg13_lv_nmos w=1u    l=4u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xmbc   nbias   vssa    cap_cmim w=10u l=10u                                                                 ; 150 fF against the ramp-start kicks

* ----------------------------------------------------------------------------
* Precharge timers, one a phase
* ----------------------------------------------------------------------------
* The ramp node is held at vddd while its phase is low, so it is ready long
* before the phase starts, and it falls at the mirrored current once the
* delayed phase rises. A long inverter is the threshold and a kit inverter
* squares its edge. doneb1 falls about 1.1 us into ph1 at tt and rises a few
* nanoseconds after ph1d falls, once the ramp node is pulled up again.
xr1p   ramp1   ph1d    vddd  vddd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xr1s   ramp1   ph1d    sink1 vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1n   sink1   nbias   vssa  vssa  sg13_lv_nmos w=1u    l=4u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; W/L of xmbn
xr1c   ramp1   vssa    cap_cmim w=6u l=6u                                                                   ; 55 fF for about 1.1 us
xt1p   tb1     ramp1   vddd  vddd  sg13_lv_pmos w=0.3u  l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long, little crowbar
xt1n   tb1     ramp1   vssa  vssa  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long, little crowbar
xt1o   doneb1  tb1     vddd  vssa  sg13g2_inv_1

xr2p   ramp2   ph2d    vddd  vddd  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xr2s   ramp2   ph2d    sink2 vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2n   sink2   nbias   vssa  vssa  sg13_lv_nmos w=1u    l=4u    ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; W/L of xmbn
xr2c   ramp2   vssa    cap_cmim w=6u l=6u                                                                   ; 55 fF for about 1.1 us
xt2p   tb2     ramp2   vddd  vddd  sg13_lv_pmos w=0.3u  l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long, little crowbar
xt2n   tb2     ramp2   vssa  vssa  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; long, little crowbar
xt2o   doneb2  tb2     vddd  vssa  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Precharge and run windows
* ----------------------------------------------------------------------------
* run lasts from a timer's end to the fall of its delayed phase, and pre is
* its complement, so linehi sits on ve5r through every gap and each rail
* meets ve5r before ve5.
xdone2 done2   doneb2  vddd  vssa  sg13g2_inv_1
xrunb  runb    clk_ctl ph1d  done2 ph2d vddd vssa sg13g2_a22oi_1
xrun   run     runb    vddd  vssa  sg13g2_inv_1
xpre   pre     run     vddd  vssa  sg13g2_inv_1
xpreb  preb    runb    vddd  vssa  sg13g2_inv_1

* The controller steps at the end of the ph1 precharge, long after the
* comparator has fired on ph1d. int1's late actions stop with ph1 itself,
* because doneb1 rises only nanoseconds after ph2 has started.
xctl   clk_ctl doneb1  vddd  vssa  sg13g2_inv_1
xlate  late    ph1b    doneb1 vddd vssa  sg13g2_nor2_1

* ----------------------------------------------------------------------------
* Control drivers
* ----------------------------------------------------------------------------
* The controller puts out every control inverted, so that its all-zero state
* at the operating point reads as idle (coarse, rst1, rst2 and bypass high).
xdkb4  kb4     kbi4    vddd  vssa  sg13g2_inv_4                          ; 1.8 um gates, 40 fF in int1, 20 fF run
xdkb3  kb3     kbi3    vddd  vssa  sg13g2_inv_4                          ; 1.8 um gates, 43 fF in int1, 20 fF run
xdkb2  kb2     kbi2    vddd  vssa  sg13g2_inv_4                          ; 1.8 um gates, 44 fF in int1, 20 fF run
xdkb1  kb1     kbi1    vddd  vssa  sg13g2_inv_4                          ; 1.8 um gates, 46 fF in int1, 20 fF run
xdkb0  kb0     kbi0    vddd  vssa  sg13g2_inv_4                          ; 1.8 um gates, 43 fF in int1, 20 fF run
xdgrd  guard   guardi  vddd  vssa  sg13g2_inv_2                          ; 1.8 um gates, 39 fF in int1, 20 fF run
xdpol  pol     poli    vddd  vssa  sg13g2_inv_4                          ; 7.2 um gates, 27 fF in int1, 20 fF run
xdchp  chop    chopi   vddd  vssa  sg13g2_inv_4                          ; 6.0 um gates, 28 fF in int1, 20 fF run
xdcrs  coarse  coarsei vddd  vssa  sg13g2_inv_1
xdrs1  rst1    rst1i   vddd  vssa  sg13g2_inv_1
xdrs2  rst2    rst2i   vddd  vssa  sg13g2_inv_1
xdbyp  bypass  bypassi vddd  vssa  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Switch decode for int1
* ----------------------------------------------------------------------------
* Every line runs to the switches of int1, so each last stage is sized for the
* switch gates it drives there, the wire across the drawn block and the run
* between the blocks, noted beside it. A complement is taken from its true
* line, or the reverse, so both edges reach a transmission gate one gate
* delay apart.

* complements
xckb4  kbb4    kb4     vddd  vssa  sg13g2_inv_2                          ; 1.2 um gates, 35 fF in int1, 10 fF run
xckb3  kbb3    kb3     vddd  vssa  sg13g2_inv_2                          ; 1.2 um gates, 37 fF in int1, 10 fF run
xckb2  kbb2    kb2     vddd  vssa  sg13g2_inv_2                          ; 1.2 um gates, 39 fF in int1, 10 fF run
xckb1  kbb1    kb1     vddd  vssa  sg13g2_inv_2                          ; 1.2 um gates, 41 fF in int1, 10 fF run
xckb0  kbb0    kb0     vddd  vssa  sg13g2_inv_2                          ; 1.2 um gates, 44 fF in int1, 10 fF run
xcgrd  guardb  guard   vddd  vssa  sg13g2_inv_2                          ; 1.2 um gates, 27 fF in int1, 10 fF run
xcpol  polb    pol     vddd  vssa  sg13g2_inv_4                          ; 7.2 um gates, 32 fF in int1, 10 fF run
xcchp  chopb   chop    vddd  vssa  sg13g2_inv_4                          ; 6.0 um gates, 30 fF in int1, 10 fF run

* ph1 actions wait for late, the end of the ph1 precharge, while the controls
* are still settling
xcrs   crs     coarsei rst1    vddd  vssa  sg13g2_nor2_1
xcdsb  cdsb    late    crs     vddd  vssa  sg13g2_nand2_2                ; 2.8 um gates, 52 fF in int1, 10 fF run
xcds   cds     cdsb            vddd  vssa  sg13g2_inv_2                  ; 2.9 um gates, 58 fF in int1, 10 fF run
xclrb  clrb    late    rst1    vddd  vssa  sg13g2_nand2_1
xidleb idleb   coarse  rst1    vddd  vssa  sg13g2_nand2_2                ; 1.8 um gates, 40 fF in int1, 10 fF run
xidle  idle    idleb           vddd  vssa  sg13g2_inv_2                  ; 0.9 um gates, 51 fF in int1, 10 fF run

* clr comes straight from the kit's only three-input NAND, so a clear ends
* with a slow fall through its three-high stack.
xclr   clr     clrb    idleb   wipeb vddd vssa sg13g2_nand3_1            ; 1.5 um gates, 42 fF in int1, 10 fF run
xclrn  clrn    clr             vddd  vssa  sg13g2_inv_2                  ; 3.0 um gates, 52 fF in int1, 10 fF run

* top plates on vcm in ph1, except during the offset storage, set from the
* early phases two gate delays ahead of the bottom plates
xtvcmb tvcmb   ph1e    cdsb    vddd  vssa  sg13g2_nand2_1
xtvcm  tvcm    tvcmb           vddd  vssa  sg13g2_inv_4                  ; 2.0 um gates, 24 fF in int1, 10 fF run
xtsumb tsumb   ph2e    cds     vddd  vssa  sg13g2_nor2_1
xtsum  tsum    tsumb           vddd  vssa  sg13g2_inv_4                  ; 2.0 um gates, 20 fF in int1, 10 fF run

* coarse wipe, in the ph1 precharge of every coarse cycle
* The comparator holds its sample from ph2, so the trial's charge is cleared
* from Cint1, y1 and Cl before the offset storage. Left there, it doubled on
* y1 at the offset storage, and ph2 of the next trial kept 4 % of it.
xwipeb wipeb   crs     tvcm    vddd  vssa  sg13g2_nand2_1

* Cl refresh, in the wipe and while idle for a DC path at power-up
* Every ph2 leaves Cl floating, so that its 216 fF does not load y1 there.
* Refreshed in coarse ph2 as well, it slowed the trial's transfer and left
* 0.05 step of it outstanding at the strobe. Both the wipe and idle imply
* coarse, so rf needs no gate on coarse.
xrf    rf      idleb   wipeb   vddd  vssa  sg13g2_nand2_2                ; 0.6 um gates, 31 fF in int1, 10 fF run
xrfb   rfb     rf              vddd  vssa  sg13g2_inv_2                  ; 1.2 um gates, 32 fF in int1, 10 fF run

.ends clkgen
