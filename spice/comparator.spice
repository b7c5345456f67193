* ----------------------------------------------------------------------------
* comparator.spice  Passive feed-forward sum and StrongARM latch
* ----------------------------------------------------------------------------
.subckt comparator vdda vssa y1p y1n y2p y2n ph1 ph1b ph2 ph2b ph1db bs

* ----------------------------------------------------------------------------
* Sequencing
* ----------------------------------------------------------------------------
* The bottom plates track y1 and y2 in ph2 and are shared in ph1, and the
* latch fires on ph1d. The phases never overlap, so y1p and y1n are never
* bridged. ph1d comes only two inverter delays into the share, so two long
* inverters hold the latch off a little longer, while the share settles.
xf1     fire    ph1db   vdda   vdda sg13_lv_pmos w=0.3u l=0.5u   ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf2     fire    ph1db   vssa   vssa sg13_lv_nmos w=0.15u l=0.5u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xf3     fireb   fire    vdda   vdda sg13_lv_pmos w=0.3u l=0.5u   ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xf4     fireb   fire    vssa   vssa sg13_lv_nmos w=0.15u l=0.5u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Passive sum, c = C1/C2 = 2
* ----------------------------------------------------------------------------
* The pair's offset reaches y1 scaled by (C1 + C2 + Cgate)/C1, so the units
* grow with the pair's gate (71 fF each).
xc2p    sp      b2p     cap_cmim w=6.9u l=6.9u
xc2n    sn      b2n     cap_cmim w=6.9u l=6.9u
xc1pa   sp      b1p     cap_cmim w=6.9u l=6.9u
xc1pb   sp      b1p     cap_cmim w=6.9u l=6.9u
xc1na   sn      b1n     cap_cmim w=6.9u l=6.9u
xc1nb   sn      b1n     cap_cmim w=6.9u l=6.9u

xs_t1   b1p     y1p     ph2    ph2b   vdda vssa tgate
xs_t2   b1n     y1n     ph2    ph2b   vdda vssa tgate
xs_t3   b2p     y2p     ph2    ph2b   vdda vssa tgate
xs_t4   b2n     y2n     ph2    ph2b   vdda vssa tgate
xs_s1   b1p     b1n     ph1    ph1b   vdda vssa tgate
xs_s2   b2p     b2n     ph1    ph1b   vdda vssa tgate

* top plates reset to ground while tracking, which suits the PMOS pair
xr_p    sp      ph2     vssa   vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr_n    sn      ph2     vssa   vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* StrongARM latch, PMOS input
* ----------------------------------------------------------------------------
* Sharing moves sp by -(C1 y1 + C2 y2)/Csum, so the side whose gate is sp
* wins when y2 + c y1 is positive.

* The gates sit near ground, so a full tail puts the pair in strong
* inversion with little gain ahead of the latch, and the latch devices then
* set the offset. A starved tail keeps the pair in weak inversion.
xmt     tail    fireb   vdda   vdda sg13_lv_pmos w=0.3u l=4u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* 32 um2 pair, about 0.55 mV rms between its gates
xm1     xp      sp      tail   vdda sg13_lv_pmos w=16u  l=2u    ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm2     xn      sn      tail   vdda sg13_lv_pmos w=16u  l=2u    ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* Wide and short, so that xp and xn stay low and the pair stays saturated
* while win and lose rise. Long devices here raised the offset tenfold.
xm3     win     lose    xp     vdda sg13_lv_pmos w=8u   l=0.5u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4     lose    win     xn     vdda sg13_lv_pmos w=8u   l=0.5u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* 4 um2, and off the minimum length, whose length spread shifts the threshold
xm5     win     lose    vssa   vssa sg13_lv_nmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6     lose    win     vssa   vssa sg13_lv_nmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset while fire is low
xm7     win     fireb   vssa   vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm8     lose    fireb   vssa   vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm9     xp      fireb   vssa   vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm10    xn      fireb   vssa   vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* Both StrongARM outputs rise from ground before they split. Each side sets
* bs or bsb only through its own inverter, and both are low in reset, so a
* common-mode rise favours neither side and the final state follows the
* StrongARM. bs is cleared while the StrongARM resets, as before.
xi_w    winb    win     vdda   vssa sg13g2_inv_1
xi_l    loseb   lose    vdda   vssa sg13g2_inv_1
xg_q    bs      winb    bsb    vdda vssa sg13g2_nor2_1
xg_qb   bsb     loseb   bs     vdda vssa sg13g2_nor2_1

.ends comparator
