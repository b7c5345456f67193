controller co-simulation smoke run
* ----------------------------------------------------------------------------
* cosim_smoke.sp  Controller through d_cosim with a fixed bs
* ----------------------------------------------------------------------------
* bs is high in even cycles and low in odd ones, so the SAR ends at n = 10,
* step A counts k = n + 1 in odd cycles (S = 400) and step B in even cycles
* from 2 (S = 380): x = 9*2048 + round(2048*780/820) = 20380.

.param vddd = 1.2

* ----------------------------------------------------------------------------
* Stimulus behind 10 kohm
* ----------------------------------------------------------------------------
vclk   clk_src   0 pulse(0 {vddd} 0.4u 20n 20n 4.98u 10u)
vrst   rst_src   0 pwl(0 {vddd} 1u {vddd} 1.02u 0 3u 0 3.02u {vddd})
vstart start_src 0 pwl(0 0 5u 0 5.02u {vddd} 15u {vddd} 15.02u 0)
vbs    bs_src    0 pulse(0 {vddd} 5u 20n 20n 9.98u 20u)

rclk   clk_src   clk_ctl 10k
rrst   rst_src   rst_n   10k
rstart start_src start   10k
rbs    bs_src    bs      10k
cclk   clk_ctl   0 20f
crst   rst_n     0 20f
cstart start     0 20f
cbs    bs        0 20f

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------
.include $ROOT/build/cosim/controller_cosim.mod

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
.model to_level dac_bridge out_low=0 out_high={vddd} t_rise=20n t_fall=20n

* ----------------------------------------------------------------------------
* Result words
* ----------------------------------------------------------------------------
bn nsum 0 v = (16*v(n4) + 8*v(n3) + 4*v(n2) + 2*v(n1) + v(n0)) / {vddd}
bx xsum 0 v = (32768*v(x15) + 16384*v(x14) + 8192*v(x13) + 4096*v(x12)
+             + 2048*v(x11) + 1024*v(x10) + 512*v(x9) + 256*v(x8)
+             + 128*v(x7) + 64*v(x6) + 32*v(x5) + 16*v(x4)
+             + 8*v(x3) + 4*v(x2) + 2*v(x1) + v(x0)) / {vddd}
bk ksum 0 v = (16*v(kbi4) + 8*v(kbi3) + 4*v(kbi2) + 2*v(kbi1) + v(kbi0)) / {vddd}

.tran 100n 880u
.meas tran kb_trial   find v(ksum)   at=15u
.meas tran kb_first   find v(ksum)   at=65u
.meas tran done_busy  find v(done)   at=855u
.meas tran n          find v(nsum)   at=875u
.meas tran x          find v(xsum)   at=875u
.meas tran done       find v(done)   at=875u
.meas tran coarse     find v(coarsei) at=875u

.end
