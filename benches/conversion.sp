* conversion: one whole conversion on transistors with the controller
* ----------------------------------------------------------------------------
* conversion.sp  Whole-circuit conversion with the co-simulated controller
* ----------------------------------------------------------------------------
.include spice/glow_zoom.spice
.include $ROOT/build/cosim/controller_cosim.mod

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
* clk is high at the operating point (ph2), where the comparator's summing
* nodes are held, and falls at 1 us. Reset is held across the first clk_ctl
* edge near 2 us, so the controller sits idle with int1 and int2 preset, and
* start is taken at the clk_ctl edge near 12 us. No node gets an .ic: the
* common-mode loops start from the operating point, as after power-up.
vdda   vdda 0 {vdd}
vddd   vddd 0 {vddd}
vclk   clk_src   0 pulse({vddd} 0 1u 1n 1n 4.999u 10u)
vrst   rst_src   0 pwl(0 0 8u 0 8.02u {vddd})
vstart start_src 0 pwl(0 0 11u 0 11.02u {vddd} 21u {vddd} 21.02u 0)

rclk   clk_src   clk     1k
rrst   rst_src   rst_n   10k
rstart start_src start   10k
crst   rst_n     0 20f
cstart start     0 20f

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
xtop   vdda vddd 0 clk clk_ctl bs
+      kbi4 kbi3 kbi2 kbi1 kbi0 guardi poli chopi coarsei rst1i rst2i bypassi
+      glow_zoom

* ----------------------------------------------------------------------------
* Controller through d_cosim
* ----------------------------------------------------------------------------
ain  [clk_ctl rst_n start bs] [clk_ctl_d rst_n_d start_d bs_d] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}

actl [clk_ctl_d rst_n_d start_d bs_d]
+    [kbi4_d kbi3_d kbi2_d kbi1_d kbi0_d guardi_d poli_d chopi_d coarsei_d
+     rst1i_d rst2i_d bypassi_d done_d
+     n4_d n3_d n2_d n1_d n0_d
+     x15_d x14_d x13_d x12_d x11_d x10_d x9_d x8_d
+     x7_d x6_d x5_d x4_d x3_d x2_d x1_d x0_d]
+    controller_cosim

aout [kbi4_d kbi3_d kbi2_d kbi1_d kbi0_d guardi_d poli_d chopi_d coarsei_d
+     rst1i_d rst2i_d bypassi_d done_d
+     n4_d n3_d n2_d n1_d n0_d
+     x15_d x14_d x13_d x12_d x11_d x10_d x9_d x8_d
+     x7_d x6_d x5_d x4_d x3_d x2_d x1_d x0_d]
+    [kbi4 kbi3 kbi2 kbi1 kbi0 guardi poli chopi coarsei
+     rst1i rst2i bypassi done
+     n4 n3 n2 n1 n0
+     x15 x14 x13 x12 x11 x10 x9 x8
+     x7 x6 x5 x4 x3 x2 x1 x0]
+    to_level
.model to_level dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* ----------------------------------------------------------------------------
* Step limits at the timer trips and the decision
* ----------------------------------------------------------------------------
* A step that spans a timer's trip makes the whole gate chain behind it
* switch inside one Newton solve. The kit's PSP model limits no terminal
* voltage, so the iterates can leave the rails until an evaluation overflows,
* and ngspice retries from that NaN solution until 'timestep too small'.
* Each corner of these bench-only sources is a breakpoint, after which
* ngspice starts again from a short step and doubles it, so corners 20 ns
* apart hold the step to a few nanoseconds. vtrip covers 100 ns before to
* 20 ns after each trip, because the trips of a conversion come up to 2 %
* earlier than the first one and a few earlier still, and the post script
* counts those outside. tripd is the delay from the first clk edge (edge) to
* the first ph1 trip, measured in the control section. vdecide covers the
* latch's decision, some 45 ns after each fall of clk, from 0.5 ns after the
* edge: a corner on the edge itself lay one rounding step from the clock's
* own and stopped a run. Corners closer than 20 ns cost more time points
* than they save iterations.
.param tripd = 1u
.param edge  = 1u
vtrip   trip   0 pwl(0 0 20n 1 40n 0 60n 1 80n 0 100n 1 120n 0 5u 0) r=0 td={edge+tripd-100n}
vdecide decide 0 pwl(0 0 20n 1 40n 0 60n 1 10u 1) r=0 td={edge+0.5n}
rtrip   trip   0 1k
rdecide decide 0 1k

.options method=gear reltol=1e-4 xtrtol=10 cshunt=1e-17
* XSPICE bridges force trtol to 1, which doubles the time points, so xtrtol
* sets it again. 10 in place of the default 7 saves about 7 % of the
* iterations and gave the same result words (design notes, section 7.22).

* ----------------------------------------------------------------------------
* Supply charge
* ----------------------------------------------------------------------------
* Bench-only integrator of vdda plus vddd, so that the mean current does not
* depend on the time grid. The co-simulated controller draws nothing.
bq     0 qsup i = -(i(vdda) + i(vddd)) * (time > 0 ? 1 : 0)
cq     qsup 0 1n
rq     qsup 0 1e12

* The operating point at slow_cold converges only from a guess near the
* conducting bias point. The guess is within about 50 mV of pbias and
* 0.13 V of the V_BE nodes at every corner. The phase generator's loop
* fails gmin stepping unless its state in ph2 is given too.
.nodeset v(xtop.pbias)={vdd - 0.4} v(xtop.xptat.va)=0.65 v(xtop.xptat.vb)=0.65 v(xtop.ve1)=0.65
.nodeset v(xtop.ph1e)=0 v(xtop.ph1)=0 v(xtop.ph1b)={vddd} v(xtop.ph1d)=0 v(xtop.ph1db)={vddd}
.nodeset v(xtop.ph2e)={vddd} v(xtop.ph2)={vddd} v(xtop.ph2b)=0 v(xtop.ph2d)={vddd} v(xtop.ph2db)=0

.control
* delay of the ph1 timer from the clk edge at 1 us, at steps of 5 ns
save xtop.xclk.doneb1
tran 1u 3.8u 0 5n
meas tran trip_at when v(xtop.xclk.doneb1)=0.5 fall=1
let trip_delay_s = trip_at - 1u
print trip_delay_s
rusage all
alterparam tripd = $&trip_delay_s
reset

* X_op from an operating point at reltol 1e-6, because 1e-4 leaves the V_BE
* nodes tenths of a millivolt off
option reltol=1e-6
op
let ve1_op_v = v(xtop.ve1)
let ve5_op_v = v(xtop.ve5)
let vddd_v = v(vddd)
print ve1_op_v ve5_op_v vddd_v

save qsup xtop.y1p xtop.y1n xtop.coarse xtop.rst1 xtop.xclk.doneb1 xtop.xclk.doneb2 done n4 n3 n2 n1 n0 x15 x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
* Steps of up to 100 ns. Longer ones saved nothing, since the flat parts of
* a cycle are then held by the truncation error.
option reltol=1e-4
tran 1u 866u 0 100n

let y1d = v(xtop.y1p) - v(xtop.y1n)
let coarse = v(xtop.coarse)
let rst1 = v(xtop.rst1)
let doneb1 = v(xtop.xclk.doneb1)
let doneb2 = v(xtop.xclk.doneb2)
set wr_singlescale
set wr_vecnames
wrdata tran.txt qsup y1d coarse rst1 doneb1 doneb2 done n4 n3 n2 n1 n0 x15 x14 x13 x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
rusage all
.endc
.end
