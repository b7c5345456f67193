* ----------------------------------------------------------------------------
* ptat_gen.spice  Self-biased dV_BE/R current reference
* ----------------------------------------------------------------------------
.subckt ptat_gen vdda vssa pbias pmirror

* ----------------------------------------------------------------------------
* Core branches
* ----------------------------------------------------------------------------
* unit sources, same as bipolar_core
* Their gates come out as pmirror, tied to pbias at the top level, so that a
* bench can break the loop there.
xma  va    pmirror vdda vdda sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb  vb    pmirror vdda vdda sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xqa  va    va    vssa vssa npn13G2 Nx=1 selft=0

* 1 pF on each loop input, against kicks through the amplifier's Cgd
xcva va    vssa  cap_cmim w=26u l=26u
xcvb vb    vssa  cap_cmim w=26u l=26u

* 1:8 emitter ratio, 54 mV at 300 K
xrb1 vb    vr1   vssa rhigh w=0.5u l=41.5u
xrb2 vr1   vr2   vssa rhigh w=0.5u l=41.5u
xrb3 vr2   vr3   vssa rhigh w=0.5u l=41.5u
xrb4 vr3   vq    vssa rhigh w=0.5u l=41.5u
xqb1 vq    vq    vssa vssa npn13G2 Nx=1 selft=0
xqb2 vq    vq    vssa vssa npn13G2 Nx=1 selft=0
xqb3 vq    vq    vssa vssa npn13G2 Nx=1 selft=0
xqb4 vq    vq    vssa vssa npn13G2 Nx=1 selft=0
xqb5 vq    vq    vssa vssa npn13G2 Nx=1 selft=0
xqb6 vq    vq    vssa vssa npn13G2 Nx=1 selft=0
xqb7 vq    vq    vssa vssa npn13G2 Nx=1 selft=0
xqb8 vq    vq    vssa vssa npn13G2 Nx=1 selft=0

* ----------------------------------------------------------------------------
* Loop amplifier
* ----------------------------------------------------------------------------
* half-unit source, about 50 nA
xmn  nbias pmirror vdda vdda sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnd  nbias nbias vssa vssa sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnt  tail  nbias vssa vssa sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* large pair, offset below 1 mV
xn1  pbias va    tail vssa sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2  ld    vb    tail vssa sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp1  pbias ld    vdda vdda sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2  ld    ld    vdda vdda sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dominant pole and supply tracking
xcc  vdda  pbias cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Pulls pbias down until the amplifier's own bias current flows. Sensing
* the current, not va, because va floats near 0.55 V with no current when cold.
xsu1 su    va    vdda vdda sg13_lv_pmos w=0.15u l=40u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xsu2 sd    va    su   vdda sg13_lv_pmos w=0.15u l=40u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* mirrors the 50 nA tail bias, far above the pull-up
xsd  sd    nbias vssa vssa sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Its source sits on va, so that it is held at V_GS = -V_BE once the loop
* runs. From ground, with V_th near 0.1 V at ff and 85 C, it leaked 4.8 nA
* out of pbias, which moved the loop 2.9 mV and V_BE 1.5 mV. 0.3/2 for a
* strong pull at power-up.
xss  pbias sd    va   vssa sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends ptat_gen
