* ----------------------------------------------------------------------------
* int2.spice  Second integrator, single-stage OTA
* ----------------------------------------------------------------------------
.subckt int2 vdda vddd vssa y1p y1n y2p y2n ibias2
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db rst2 bypass

* ----------------------------------------------------------------------------
* Bias and common-mode reference
* ----------------------------------------------------------------------------
* unit source, 100 nA
xpb   nbias  ibias2 vdda  vdda sg13_lv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnb   nbias  nbias  vssa  vssa sg13_lv_nmos w=2u   l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* two long diodes at 50 nA, about 0.6 V and tracking V_BE
xpc   vcm    ibias2 vdda  vdda sg13_lv_pmos w=2u   l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc1  vcm    vcm    vmid  vssa sg13_lv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnc2  vmid   vmid   vssa  vssa sg13_lv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcv   vcm    vssa   cap_cmim w=6u l=6u

* filtered copy of pbias for the CMFB reference
* The switched capacitors would otherwise kick pbias, which also sets the
* 1:5 bipolar currents, at every phase edge.
xrf   ibias2 vbp    vssa  rhigh w=0.5u l=50u
xcf   vdda   vbp    cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------
* tail 200 nA, two units
xnt1  tail   nbias  vssa  vssa sg13_lv_nmos w=2u   l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnt2  tail   nbias  vssa  vssa sg13_lv_nmos w=2u   l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* weak inversion pair, L for gain
xn1   o2n    g2p    tail  vssa sg13_lv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2   o2p    g2n    tail  vssa sg13_lv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* unit loads at 100 nA, gates from the common-mode loop
xp1   o2n    cmfb   vdda  vdda sg13_lv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2   o2p    cmfb   vdda  vdda sg13_lv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* ----------------------------------------------------------------------------
xcc1  o2p    cmfb   cap_cmim w=4u l=4u
xcc2  o2n    cmfb   cap_cmim w=4u l=4u
xcr1  crp    crbp   cap_cmim w=4u l=4u
xcr2  crn    crbn   cap_cmim w=4u l=4u

* refresh from vcm and vbp in ph1, share with the sense caps in ph2
xs_cr1 crp    vcm    ph1     ph1b     vddd vssa tgate
xs_cr2 crn    vcm    ph1     ph1b     vddd vssa tgate
xs_cr3 crbp   vbp    ph1     ph1b     vddd vssa tgate
xs_cr4 crbn   vbp    ph1     ph1b     vddd vssa tgate
xs_cr5 crp    o2p    ph2     ph2b     vddd vssa tgate
xs_cr6 crn    o2n    ph2     ph2b     vddd vssa tgate
xs_cr7 crbp   cmfb   ph2     ph2b     vddd vssa tgate
xs_cr8 crbn   cmfb   ph2     ph2b     vddd vssa tgate

* preset while idle
xg_idle idle   bypass rst2   vddd vssa sg13g2_and2_1
xg_idlb idleb  idle          vddd vssa sg13g2_inv_1
xs_pre cmfb   vbp    idle    idleb    vddd vssa tgate

* ----------------------------------------------------------------------------
* Sampling and integration
* ----------------------------------------------------------------------------
* a2 = Cs/Cint = 0.5, bottom plates on the delayed phases
xcs1  t2p    b2p    cap_cmim w=6u l=6u
xcs2  t2n    b2n    cap_cmim w=6u l=6u
xci1a g2p    o2n    cap_cmim w=6u l=6u
xci1b g2p    o2n    cap_cmim w=6u l=6u
xci2a g2n    o2p    cap_cmim w=6u l=6u
xci2b g2n    o2p    cap_cmim w=6u l=6u

xs_b1  b2p    y1n    ph1d    ph1db    vddd vssa tgate
xs_b2  b2n    y1p    ph1d    ph1db    vddd vssa tgate
xs_b3  b2p    b2n    ph2d    ph2db    vddd vssa tgate
xs_t1  t2p    vcm    ph1     ph1b     vddd vssa tgate
xs_t2  t2n    vcm    ph1     ph1b     vddd vssa tgate
xs_t3  t2p    g2p    ph2     ph2b     vddd vssa tgate
xs_t4  t2n    g2n    ph2     ph2b     vddd vssa tgate

* reset in ph1 of the first fine cycle, and throughout the bypass, so the
* gates have a DC path in either phase
xg_rstb rstpb  ph1    rst2   bypass vddd vssa sg13g2_a21oi_1
xg_rst  rstp   rstpb         vddd vssa sg13g2_inv_1
xs_r1  g2p    o2n    rstp    rstpb    vddd vssa tgate
xs_r2  g2n    o2p    rstp    rstpb    vddd vssa tgate

* ----------------------------------------------------------------------------
* Bypass in coarse steps
* ----------------------------------------------------------------------------
xg_byb  bypassb bypass       vddd vssa sg13g2_inv_1
xs_y1  y2p    o2p    bypassb bypass vddd vssa tgate
xs_y2  y2n    o2n    bypassb bypass vddd vssa tgate
xs_y3  y2p    y1p    bypass  bypassb  vddd vssa tgate
xs_y4  y2n    y1n    bypass  bypassb  vddd vssa tgate

.ends int2
