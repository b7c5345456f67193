* ----------------------------------------------------------------------------
* int1.spice  First integrator, chopped telescopic OTA and array
* ----------------------------------------------------------------------------
.subckt int1 vdda vssa ve1 ve5 ve5r y1p y1n sump sumn ibias1
+ ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db pre preb run runb
+ kb4 kb3 kb2 kb1 kb0 kbb4 kbb3 kbb2 kbb1 kbb0 guard guardb pol polb chop chopb
+ cds cdsb clr clrn idle idleb tvcm tsum rf rfb

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* tail reference, one unit into a quarter-size tail device
xmb1   vbn   ibias1 vdda vdda sg13_lv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb2   vbn   vbn    vssa vssa sg13_lv_nmos w=1u   l=2u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos cascode gate, the long diode leaves 0.12 V to 0.2 V on the loads
xmb3   vbcp  vbn    vssa vssa sg13_lv_nmos w=1u   l=2u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb4   vbcp  vbcp   vdda vdda sg13_lv_pmos w=1u   l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vcm, vbcn and vcmo from one 200 nA chain
* The long diode holds vcm near 0.4 V at every corner, and the rhigh drop
* grows with temperature as the input pair needs more drain headroom.
xmb5a  vcmo  ibias1 vdda vdda sg13_lv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb5b  vcmo  ibias1 vdda vdda sg13_lv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrb1   vcmo  vbcn   vssa rhigh w=0.5u l=125u
xrb2   vbcn  vcm    vssa rhigh w=0.5u l=290u
xmb6   vcm   vcm    vssa vssa sg13_lv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcb1   vcm   vssa   cap_cmim w=6u l=6u
xcb2   vcmo  vssa   cap_cmim w=6u l=6u

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------

* input pair and nmos cascodes, long because nmos gm/gds sets the gain
xm1p   d1p   gp     tail vssa sg13_lv_nmos w=8u   l=15u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm1n   d1n   gn     tail vssa sg13_lv_nmos w=8u   l=15u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2p   outp  vbcn   d1p  vssa sg13_lv_nmos w=8u   l=15u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2n   outn  vbcn   d1n  vssa sg13_lv_nmos w=8u   l=15u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* pmos cascodes, short for headroom
xm3p   outp  vbcp   d3p  vdda sg13_lv_pmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3n   outn  vbcp   d3n  vdda sg13_lv_pmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* loads, four pbias units a side
* Four and not three, so that the loop still crosses 127 kHz at slow_cold
* with the drawn wiring on y1 and the output nodes.
xm4p1  d3p   ibias1 vdda vdda sg13_lv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4p2  d3p   ibias1 vdda vdda sg13_lv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4p3  d3p   ibias1 vdda vdda sg13_lv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4p4  d3p   ibias1 vdda vdda sg13_lv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4n1  d3n   ibias1 vdda vdda sg13_lv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4n2  d3n   ibias1 vdda vdda sg13_lv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4n3  d3n   ibias1 vdda vdda sg13_lv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4n4  d3n   ibias1 vdda vdda sg13_lv_pmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail, eight units of the reference under common-mode control
xm5a   tail  cmfb   vssa vssa sg13_lv_nmos w=1u   l=2u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5b   tail  cmfb   vssa vssa sg13_lv_nmos w=1u   l=2u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5c   tail  cmfb   vssa vssa sg13_lv_nmos w=1u   l=2u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5d   tail  cmfb   vssa vssa sg13_lv_nmos w=1u   l=2u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5e   tail  cmfb   vssa vssa sg13_lv_nmos w=1u   l=2u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5f   tail  cmfb   vssa vssa sg13_lv_nmos w=1u   l=2u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5g   tail  cmfb   vssa vssa sg13_lv_nmos w=1u   l=2u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5h   tail  cmfb   vssa vssa sg13_lv_nmos w=1u   l=2u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Choppers
* ----------------------------------------------------------------------------

* input, between the summing nodes and the gates
xchi1  sump  gp     chopb chop  vdda vssa int1_tg w=0.5u
xchi2  sumn  gn     chopb chop  vdda vssa int1_tg w=0.5u
xchi3  sump  gn     chop  chopb vdda vssa int1_tg w=0.5u
xchi4  sumn  gp     chop  chopb vdda vssa int1_tg w=0.5u

* output
xcho1  outp  y1p    chopb chop  vdda vssa int1_tg w=0.5u
xcho2  outn  y1n    chopb chop  vdda vssa int1_tg w=0.5u
xcho3  outp  y1n    chop  chopb vdda vssa int1_tg w=0.5u
xcho4  outn  y1p    chop  chopb vdda vssa int1_tg w=0.5u

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------

* sense capacitors
xcc1   y1p   cmfb   cap_cmim w=4u l=4u
xcc2   y1n   cmfb   cap_cmim w=4u l=4u

* switched capacitors, refreshed in ph2 and shared in ph1
* A quarter of the sense capacitors, because each one drags y1 toward vcmo
* at the start of ph1 and costs charge on Cint1.
xcs1   csap  csbp   cap_cmim w=2u l=2u
xcs2   csan  csbn   cap_cmim w=2u l=2u
xss1   csap  y1p    ph1   ph1b  vdda vssa int1_tg
xss2   csan  y1n    ph1   ph1b  vdda vssa int1_tg
xss3   csbp  cmfb   ph1   ph1b  vdda vssa int1_tg
xss4   csbn  cmfb   ph1   ph1b  vdda vssa int1_tg
xss5   csap  vcmo   ph2   ph2b  vdda vssa int1_tg
xss6   csan  vcmo   ph2   ph2b  vdda vssa int1_tg
xss7   csbp  vbn    ph2   ph2b  vdda vssa int1_tg
xss8   csbn  vbn    ph2   ph2b  vdda vssa int1_tg

* idle preset, the DC path of y1 and cmfb at power-up
* Without it the OTA settles with y1 near vdda at slow_cold. The y1 switches
* fight the OTA, so they act only while idle.
xsi1   y1p   vcmo   idle  idleb vdda vssa int1_tg
xsi2   y1n   vcmo   idle  idleb vdda vssa int1_tg
xsi3   cmfb  vbn    idle  idleb vdda vssa int1_tg w=0.6u   ; drawn as one 0.3u half a side

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------

* Cint1, four units a side for a1 = 0.5, in series with a 0.5u switch
xcfp1  sump  intp   cap_cmim w=6u l=6u
xcfp2  sump  intp   cap_cmim w=6u l=6u
xcfp3  sump  intp   cap_cmim w=6u l=6u
xcfp4  sump  intp   cap_cmim w=6u l=6u
xcfn1  sumn  intn   cap_cmim w=6u l=6u
xcfn2  sumn  intn   cap_cmim w=6u l=6u
xcfn3  sumn  intn   cap_cmim w=6u l=6u
xcfn4  sumn  intn   cap_cmim w=6u l=6u
xcf1   intp  y1p    cdsb  cds   vdda vssa int1_tg w=0.5u
xcf2   intn  y1n    cdsb  cds   vdda vssa int1_tg w=0.5u

* offset storage in coarse steps, Cl four units for the loop gain of ph2
* The loop closes through Cl, which hangs on y1 and is refreshed from vcm,
* while the Cint1 output plates are shorted together. The top plates then
* store the offset at vcm, and the summing nodes keep the fine-step common
* mode. Any step there when the fine step starts would reach vcm and drift
* into ve1 through the sampling array for microseconds.
xclp   lsp   y1p    cap_cmim w=24u l=6u    ; long and low, to fit its row
xcln   lsn   y1n    cap_cmim w=24u l=6u
xcl1   lsp   sump   cds   cdsb  vdda vssa int1_tg
xcl2   lsn   sumn   cds   cdsb  vdda vssa int1_tg
xcl3   lsp   vcm    rf    rfb   vdda vssa int1_tg
xcl4   lsn   vcm    rf    rfb   vdda vssa int1_tg
xcl5   intp  intn   cds   cdsb  vdda vssa int1_tg w=0.6u   ; drawn as one 0.3u half a side

* clear in ph1 of the first fine cycle, and in both phases while idle
* Idle holds no k, so the array would otherwise integrate V_BE every ph2
* and leave y1 near its limit for the first coarse step.
xr1    sump  vcm    clr   clrn  vdda vssa int1_tg w=0.5u
xr2    sumn  vcm    clr   clrn  vdda vssa int1_tg w=0.5u
xr3    y1p   y1n    clr   clrn  vdda vssa int1_tg w=0.6u   ; drawn as one 0.3u half a side

* top plates, 1u for the 33.5 units behind them
* NMOS alone, because a PMOS at vcm hardly conducts, and with one in each
* switch the charge of Cs alone read 0.27 % above Cs times its step at tt.
xt1    topp  tsum   sump  vssa  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt2    topn  tsum   sumn  vssa  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt3    topp  tvcm   vcm   vssa  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt4    topn  tvcm   vcm   vssa  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Sampling array
* ----------------------------------------------------------------------------

* reference decoupling, 2.4 pF each
* Each phase start draws Cs V_BE from ve1 through the fast Cs switches and
* returns k Cs dV_BE through the slower group switches some 50 ns later.
* 2.4 pF holds the dip to about 12 mV, and ve1 is back within 10 uV in 3 us
* to 4.3 us of the 4.9 us phase. 0.6 pF lets it dip 36 mV and settles no
* sooner.
xcd1   ve1   vssa   cap_cmim w=40u l=40u
xcd2   ve5   vssa   cap_cmim w=40u l=40u

* reference lines
* linehi follows ve5r during pre and ve5 after it, so every rail that joins
* it is charged from the replica first. pol exchanges the lines instead of the
* phases: in step B each side samples what the other side sampled in step A.
xlh1   linehi ve5r   pre   preb  vdda vssa int1_tg w=1u
xlh2   linehi ve5    run   runb  vdda vssa int1_tg w=1u
xl11   line1  ve1    polb  pol   vdda vssa int1_tg w=1u
xl12   line1  linehi pol   polb  vdda vssa int1_tg w=1u
xl51   line5  linehi polb  pol   vdda vssa int1_tg w=1u
xl52   line5  ve1    pol   polb  vdda vssa int1_tg w=1u
xq11   cline1 ve1    polb  pol   vdda vssa int1_tg
xq12   cline1 pol    vssa  vssa  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xq21   cline2 ve1    pol   polb  vdda vssa int1_tg
xq22   cline2 polb   vssa  vssa  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* rails and Cs bottom plates on the delayed phases, 1u for 31 units
xrp1   railp  line1  ph1d  ph1db vdda vssa int1_tg w=1u
xrp2   railp  line5  ph2d  ph2db vdda vssa int1_tg w=1u
xrn1   railn  line5  ph1d  ph1db vdda vssa int1_tg w=1u
xrn2   railn  line1  ph2d  ph2db vdda vssa int1_tg w=1u
xsp1   bsp    cline1 ph1d  ph1db vdda vssa int1_tg
xsp2   bsp    cline2 ph2d  ph2db vdda vssa int1_tg
xsn1   bsn    cline2 ph1d  ph1db vdda vssa int1_tg
xsn2   bsn    cline1 ph2d  ph2db vdda vssa int1_tg

* P side: Cs, k units in binary groups, guard on the opposite rail
* A group's units share one bottom plate and one switch pair: on the rail
* when selected, parked otherwise. A side parks on the line its rail takes in
* ph1, so a kb change in ph1 moves no bottom plate.
xcsp   topp  bsp    cap_cmim w=6u l=6u
xkp0   topp  bkp0   int1_unit
xkp1   topp  bkp1   int1_k2
xkp2   topp  bkp2   int1_k4
xkp3   topp  bkp3   int1_k8
xkp4   topp  bkp4   int1_k16
* A 6 x 3 um guard keeps the edge of a 6 x 6 um unit and reads Cg/Cs =
* 0.504. 2.96 um puts it at Cs/2 with its wiring in the drawn array, where
* its top-plate strap crosses its bottom plate once and a unit's twice.
xgp    topp  bgp    int1_unit l=2.96u
xskp0  bkp0  railp  line1 kb0   kbb0   vdda vssa int1_sel
xskp1  bkp1  railp  line1 kb1   kbb1   vdda vssa int1_sel
xskp2  bkp2  railp  line1 kb2   kbb2   vdda vssa int1_sel
xskp3  bkp3  railp  line1 kb3   kbb3   vdda vssa int1_sel
xskp4  bkp4  railp  line1 kb4   kbb4   vdda vssa int1_sel
xsgp   bgp   railn  line5 guard guardb vdda vssa int1_sel

* N side, mirror of P
xcsn   topn  bsn    cap_cmim w=6u l=6u
xkn0   topn  bkn0   int1_unit
xkn1   topn  bkn1   int1_k2
xkn2   topn  bkn2   int1_k4
xkn3   topn  bkn3   int1_k8
xkn4   topn  bkn4   int1_k16
xgn    topn  bgn    int1_unit l=2.96u
xskn0  bkn0  railn  line5 kb0   kbb0   vdda vssa int1_sel
xskn1  bkn1  railn  line5 kb1   kbb1   vdda vssa int1_sel
xskn2  bkn2  railn  line5 kb2   kbb2   vdda vssa int1_sel
xskn3  bkn3  railn  line5 kb3   kbb3   vdda vssa int1_sel
xskn4  bkn4  railn  line5 kb4   kbb4   vdda vssa int1_sel
xsgn   bgn   railp  line1 guard guardb vdda vssa int1_sel

.ends int1

* ----------------------------------------------------------------------------
* Array units
* ----------------------------------------------------------------------------

* one unit, its own cap_cmim instance for matching
.subckt int1_unit top bot l=6u
xc     top   bot    cap_cmim w=6u l={l}
.ends int1_unit

.subckt int1_k2 top bot
x1     top   bot    int1_unit
x2     top   bot    int1_unit
.ends int1_k2

.subckt int1_k4 top bot
x1     top   bot    int1_k2
x2     top   bot    int1_k2
.ends int1_k4

.subckt int1_k8 top bot
x1     top   bot    int1_k4
x2     top   bot    int1_k4
.ends int1_k8

.subckt int1_k16 top bot
x1     top   bot    int1_k8
x2     top   bot    int1_k8
.ends int1_k16

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

* group bottom plate, on the rail when selected and parked otherwise
.subckt int1_sel bot rail park sel selb vdd vss
xs     bot   rail   sel   selb  vdd vss int1_tg
xp     bot   sel    park  vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends int1_sel

* transmission gate, near minimum for low charge injection
.subckt int1_tg a b en enb vdd vss w=0.3u
xn     a     en     b     vss   sg13_lv_nmos w={w}   l=0.13u ng=1 as={w*0.34e-6} ad={w*0.34e-6} ps={2*w+0.68e-6} pd={2*w+0.68e-6}
xp     a     enb    b     vdd   sg13_lv_pmos w={2*w} l=0.13u ng=1 as={w*0.68e-6} ad={w*0.68e-6} ps={4*w+0.68e-6} pd={4*w+0.68e-6}
.ends int1_tg
