* conversion: one whole conversion on transistors with the controller
* ----------------------------------------------------------------------------
* conversion.sp  Whole-circuit conversion with the co-simulated controller
* ----------------------------------------------------------------------------
.include spice/glow_zoom.spice
.include $ROOT/build/cosim/controller_cosim.mod

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
* clk is low for the first half of a cycle (ph1). Reset is held across the
* first clk_ctl edge near 10 us, so the controller sits idle with int1 and
* int2 preset, and start is taken at the clk_ctl edge near 20 us. No node
* gets an .ic: the common-mode loops start from the operating point, as
* after power-up.
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
vclk   clk_src   0 pulse(0 {vddd} 5u 10n 10n 4.99u 10u)
vrst   rst_src   0 pwl(0 0 12u 0 12.02u {vddd})
vstart start_src 0 pwl(0 0 15u 0 15.02u {vddd} 25u {vddd} 25.02u 0)

rclk   clk_src   clk     1k
rrst   rst_src   rst_n   10k
rstart start_src start   10k
crst   rst_n     0 20f
cstart start     0 20f

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
xtop   vdda vddd 0 clk clk_ctl bs
+      kbi4 kbi3 kbi2 kbi1 kbi0 guardi poli chopi coarsebi rst1bi rst2bi bypassbi
+      glow_zoom

* ----------------------------------------------------------------------------
* Controller through d_cosim
* ----------------------------------------------------------------------------
ain  [clk_ctl rst_n start bs] [clk_ctl_d rst_n_d start_d bs_d] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}

actl [clk_ctl_d rst_n_d start_d bs_d]
+    [kbi4_d kbi3_d kbi2_d kbi1_d kbi0_d guardi_d poli_d chopi_d coarsebi_d
+     rst1bi_d rst2bi_d bypassbi_d done_d
+     n4_d n3_d n2_d n1_d n0_d
+     x15_d x14_d x13_d x12_d x11_d x10_d x9_d x8_d
+     x7_d x6_d x5_d x4_d x3_d x2_d x1_d x0_d]
+    controller_cosim

aout [kbi4_d kbi3_d kbi2_d kbi1_d kbi0_d guardi_d poli_d chopi_d coarsebi_d
+     rst1bi_d rst2bi_d bypassbi_d done_d
+     n4_d n3_d n2_d n1_d n0_d
+     x15_d x14_d x13_d x12_d x11_d x10_d x9_d x8_d
+     x7_d x6_d x5_d x4_d x3_d x2_d x1_d x0_d]
+    [kbi4 kbi3 kbi2 kbi1 kbi0 guardi poli chopi coarsebi
+     rst1bi rst2bi bypassbi done
+     n4 n3 n2 n1 n0
+     x15 x14 x13 x12 x11 x10 x9 x8
+     x7 x6 x5 x4 x3 x2 x1 x0]
+    to_level
.model to_level dac_bridge out_low=0 out_high={vddd} t_rise=20n t_fall=20n

.options method=gear reltol=1e-3 xtrtol=7 cshunt=1e-17
* XSPICE bridges force trtol to 1, which doubled the time points, so xtrtol
* puts back the default of 7. A 10 aF shunt on every node made the stalls
* at phase edges ('timestep too small' in an npn13G2 instance) rarer, but
* does not end them.

* The operating point at slow_cold converges only from a guess near the
* conducting bias point. The guess is within about 50 mV of pbias and
* 0.13 V of the V_BE nodes at every corner.
.nodeset v(xtop.pbias)={vdd - 0.4} v(xtop.xptat.va)=0.65 v(xtop.xptat.vb)=0.65 v(xtop.ve1)=0.65

.control
save vdda#branch vddd xtop.ve1 xtop.ve5 xtop.y1p xtop.y1n xtop.coarse xtop.rst1 done n4 n3 n2 n1 n0 x15 x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0

* X_op from this netlist's operating point, the first point of the run. A
* second operating-point analysis after a first one fails here, so .op is
* not run on its own.
tran 1u 880u
let ve1_op = v(xtop.ve1)[0]
let ve5_op = v(xtop.ve5)[0]
let vddd_op = v(vddd)[0]
echo "ve1_op_v = $&ve1_op"
echo "ve5_op_v = $&ve5_op"
echo "vddd_v = $&vddd_op"

let idd = -vdda#branch
let y1d = v(xtop.y1p) - v(xtop.y1n)
let rst1 = v(xtop.rst1)
let coarse = v(xtop.coarse)
set wr_singlescale
set wr_vecnames
wrdata tran.txt idd y1d coarse rst1 done n4 n3 n2 n1 n0 x15 x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
rusage
.endc
.end
