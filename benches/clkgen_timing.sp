* clkgen_timing: timer widths, non-overlap and ph1 left after clk_ctl
* ----------------------------------------------------------------------------
* clkgen_timing.sp  Clock generator timing under its real loads
* ----------------------------------------------------------------------------
.include spice/glow_zoom.spice

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
* clk is high at the operating point (ph2) and falls at 5 us. Cycles two and
* three are measured, so the first edges after the operating point are not.
vdda   vdda    0 {vdd}
vddd   vddd    0 {vddd}
vclk   clk_src 0 pulse({vddd} 0 5u 1n 1n 4.999u 10u)
rclk   clk_src clk 1k

* ----------------------------------------------------------------------------
* Circuit, controller idle
* ----------------------------------------------------------------------------
* The whole top level is the load of the phases. The controller's outputs
* sit at zero, as at power-up, which reads as idle.
vidle  idle_src 0 0
rkbi4  idle_src kbi4    10k
rkbi3  idle_src kbi3    10k
rkbi2  idle_src kbi2    10k
rkbi1  idle_src kbi1    10k
rkbi0  idle_src kbi0    10k
rguard idle_src guardi  10k
rpol   idle_src poli    10k
rchop  idle_src chopi   10k
rcrs   idle_src coarsei 10k
rrst1  idle_src rst1i   10k
rrst2  idle_src rst2i   10k
rbyp   idle_src bypassi 10k

xtop   vdda vddd 0 clk clk_ctl bs
+      kbi4 kbi3 kbi2 kbi1 kbi0 guardi poli chopi coarsei rst1i rst2i bypassi
+      glow_zoom

* controller input
cctl   clk_ctl 0 5f

.options method=gear reltol=1e-4 cshunt=1e-17

* Operating point guess, as in the conversion deck
.nodeset v(xtop.pbias)={vdd - 0.4} v(xtop.xptat.va)=0.65 v(xtop.xptat.vb)=0.65 v(xtop.ve1)=0.65
.nodeset v(xtop.ph1e)=0 v(xtop.ph1)=0 v(xtop.ph1b)={vddd} v(xtop.ph1d)=0 v(xtop.ph1db)={vddd}
.nodeset v(xtop.ph2e)={vddd} v(xtop.ph2)={vddd} v(xtop.ph2b)=0 v(xtop.ph2d)={vddd} v(xtop.ph2db)=0

.control
save clk_ctl xtop.ph1e xtop.ph2e xtop.ph1d xtop.ph2d xtop.xclk.done2 vddd
* Steps of at most 2 ns throughout, because a step that spans a timer's trip
* can end in 'timestep too small'. The conversion deck limits the step only
* around the trips.
tran 10n 34u 0 2n

let half = v(vddd)[0]/2

* ----------------------------------------------------------------------------
* Cycles starting at 15 us and 25 us
* ----------------------------------------------------------------------------
* Non-overlap runs from the delayed phase, the last of its side to fall, to
* the other side's first phase rising, both at half of vddd. Each interval
* is one trig-targ measure, because a time read back from a measure keeps
* only 10 ps at 25 us.
meas tran timer1_a trig v(xtop.ph1d) val=$&half rise=1 td=14u targ v(clk_ctl) val=$&half rise=1 td=14u
meas tran timer1_b trig v(xtop.ph1d) val=$&half rise=1 td=24u targ v(clk_ctl) val=$&half rise=1 td=24u
meas tran timer2_a trig v(xtop.ph2d) val=$&half rise=1 td=19u targ v(xtop.xclk.done2) val=$&half rise=1 td=19u
meas tran timer2_b trig v(xtop.ph2d) val=$&half rise=1 td=29u targ v(xtop.xclk.done2) val=$&half rise=1 td=29u
meas tran gap21_a  trig v(xtop.ph2d) val=$&half fall=1 td=14u targ v(xtop.ph1e) val=$&half rise=1 td=14u
meas tran gap21_b  trig v(xtop.ph2d) val=$&half fall=1 td=24u targ v(xtop.ph1e) val=$&half rise=1 td=24u
meas tran gap12_a  trig v(xtop.ph1d) val=$&half fall=1 td=19u targ v(xtop.ph2e) val=$&half rise=1 td=19u
meas tran gap12_b  trig v(xtop.ph1d) val=$&half fall=1 td=29u targ v(xtop.ph2e) val=$&half rise=1 td=29u
meas tran left_a   trig v(clk_ctl) val=$&half rise=1 td=14u targ v(xtop.ph1e) val=$&half fall=1 td=14u
meas tran left_b   trig v(clk_ctl) val=$&half rise=1 td=24u targ v(xtop.ph1e) val=$&half fall=1 td=24u

* ----------------------------------------------------------------------------
* Figures, the worse of the two cycles
* ----------------------------------------------------------------------------
let ph1_timer_us     = (timer1_a + timer1_b - abs(timer1_a - timer1_b))/2*1e6
let ph1_timer_max_us = (timer1_a + timer1_b + abs(timer1_a - timer1_b))/2*1e6
let ph2_timer_us     = (timer2_a + timer2_b - abs(timer2_a - timer2_b))/2*1e6
let gap_ph2_ph1_ns   = (gap21_a + gap21_b - abs(gap21_a - gap21_b))/2*1e9
let gap_ph1_ph2_ns   = (gap12_a + gap12_b - abs(gap12_a - gap12_b))/2*1e9
let ph1_left_us      = (left_a + left_b - abs(left_a - left_b))/2*1e6
echo "ph1_timer_us = $&ph1_timer_us"
echo "ph1_timer_max_us = $&ph1_timer_max_us"
echo "ph2_timer_us = $&ph2_timer_us"
echo "gap_ph2_ph1_ns = $&gap_ph2_ph1_ns"
echo "gap_ph1_ph2_ns = $&gap_ph1_ph2_ns"
echo "ph1_left_us = $&ph1_left_us"
rusage all
.endc
.end
