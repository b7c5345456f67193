* int1_sequence: fine cycles or one coarse trial of the whole analog path
* ----------------------------------------------------------------------------
* int1_sequence.sp  Charge of each int1 cycle from a fixed control sequence
* ----------------------------------------------------------------------------
.include spice/glow_zoom.spice

* ----------------------------------------------------------------------------
* Sequence parameters
* ----------------------------------------------------------------------------
* mode 0 runs four fine cycles of each step, mode 1 the coarse search from
* idle up to the trial whose threshold lies nearest X_op. Step B starts at
* cycle stepb with both integrators cleared, as the controller does. Cycle
* stepb - 1 stands for step A's last cycle, whose decision is dropped, and
* pol changes polearly cycles ahead of step B. Each step takes k = n - 1,
* n - 1, n + 1, n + 1, so that the charge left over from the cycle before
* can be told from an offset. klo, khi, the trials
* kt1 to kt5 and ntrial follow from X_op in the control section, and tripd
* is the measured delay of clk_ctl from the ph1 edge.
.param period = 10u
.param mode   = 0
.param stepb  = 6
.param polearly = 1
.param klo    = 1
.param khi    = 3
.param kt1    = 16
.param kt2    = 8
.param kt3    = 4
.param kt4    = 2
.param kt5    = 1
.param ntrial = 1
.param tripd  = 1u
.param half   = {period/2}
.param trst   = {1.2*period}
.csparam period = {period}
.csparam mode   = {mode}
.csparam stepb  = {stepb}
.csparam polearly = {polearly}

* controls change 10 ns after clk_ctl in the ph1 of cycle c
.func tc(c)     = {half + c*period + tripd + 10n}
.func odd(x)    = {x - 2*floor(x/2)}
.func bit(k, b) = {floor(k/pow(2, b)) - 2*floor(k/pow(2, b + 1))}
.func pos(c)    = {c < stepb ? c - 1 : c - stepb}
.func kfine(c)  = {odd(floor(pos(c)/2)) > 0.5 ? khi : klo}
.func ksar(c)   = {kt1 + (kt2 - kt1)*(c > 1.5) + (kt3 - kt2)*(c > 2.5) + (kt4 - kt3)*(c > 3.5) + (kt5 - kt4)*(c > 4.5)}
.func kof(c)    = {c < 0.5 ? 0 : ksar(c)*(mode > 0.5) + kfine(c)*(mode < 0.5)}
.func chop(c)   = {c < 0.5 ? 0 : (mode > 0.5 ? 0 : (c < stepb ? 1 - odd(c) : odd(c - stepb)))}
.func kbi4(c)   = {vddd*(1 - bit(kof(c), 4))}
.func kbi3(c)   = {vddd*(1 - bit(kof(c), 3))}
.func kbi2(c)   = {vddd*(1 - bit(kof(c), 2))}
.func kbi1(c)   = {vddd*(1 - bit(kof(c), 1))}
.func kbi0(c)   = {vddd*(1 - bit(kof(c), 0))}
.func chopi(c)  = {vddd*(1 - chop(c))}

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
* clk is high at the operating point (ph2) and falls at half a period, as in
* the conversion. The controller's outputs sit at zero through the operating
* point and take the idle state at trst.
vdda   vdda    0 {vdd}
vddd   vddd    0 {vddd}
vclk   clk_src 0 pulse({vddd} 0 {half} 1n 1n {half-1n} {period})
rclk   clk_src clk 1k

* ----------------------------------------------------------------------------
* Controller outputs, inverted as the controller puts them out
* ----------------------------------------------------------------------------
vkbi4    kbi4_s 0 pwl(0 0 {trst} 0 {trst+1n} {kbi4(0)} {tc(1)} {kbi4(0)}
+ {tc(1)+1n} {kbi4(1)} {tc(2)} {kbi4(1)} {tc(2)+1n} {kbi4(2)}
+ {tc(3)} {kbi4(2)} {tc(3)+1n} {kbi4(3)} {tc(4)} {kbi4(3)}
+ {tc(4)+1n} {kbi4(4)} {tc(5)} {kbi4(4)} {tc(5)+1n} {kbi4(5)}
+ {tc(6)} {kbi4(5)} {tc(6)+1n} {kbi4(6)} {tc(7)} {kbi4(6)}
+ {tc(7)+1n} {kbi4(7)} {tc(8)} {kbi4(7)} {tc(8)+1n} {kbi4(8)}
+ {tc(9)} {kbi4(8)} {tc(9)+1n} {kbi4(9)})
vkbi3    kbi3_s 0 pwl(0 0 {trst} 0 {trst+1n} {kbi3(0)} {tc(1)} {kbi3(0)}
+ {tc(1)+1n} {kbi3(1)} {tc(2)} {kbi3(1)} {tc(2)+1n} {kbi3(2)}
+ {tc(3)} {kbi3(2)} {tc(3)+1n} {kbi3(3)} {tc(4)} {kbi3(3)}
+ {tc(4)+1n} {kbi3(4)} {tc(5)} {kbi3(4)} {tc(5)+1n} {kbi3(5)}
+ {tc(6)} {kbi3(5)} {tc(6)+1n} {kbi3(6)} {tc(7)} {kbi3(6)}
+ {tc(7)+1n} {kbi3(7)} {tc(8)} {kbi3(7)} {tc(8)+1n} {kbi3(8)}
+ {tc(9)} {kbi3(8)} {tc(9)+1n} {kbi3(9)})
vkbi2    kbi2_s 0 pwl(0 0 {trst} 0 {trst+1n} {kbi2(0)} {tc(1)} {kbi2(0)}
+ {tc(1)+1n} {kbi2(1)} {tc(2)} {kbi2(1)} {tc(2)+1n} {kbi2(2)}
+ {tc(3)} {kbi2(2)} {tc(3)+1n} {kbi2(3)} {tc(4)} {kbi2(3)}
+ {tc(4)+1n} {kbi2(4)} {tc(5)} {kbi2(4)} {tc(5)+1n} {kbi2(5)}
+ {tc(6)} {kbi2(5)} {tc(6)+1n} {kbi2(6)} {tc(7)} {kbi2(6)}
+ {tc(7)+1n} {kbi2(7)} {tc(8)} {kbi2(7)} {tc(8)+1n} {kbi2(8)}
+ {tc(9)} {kbi2(8)} {tc(9)+1n} {kbi2(9)})
vkbi1    kbi1_s 0 pwl(0 0 {trst} 0 {trst+1n} {kbi1(0)} {tc(1)} {kbi1(0)}
+ {tc(1)+1n} {kbi1(1)} {tc(2)} {kbi1(1)} {tc(2)+1n} {kbi1(2)}
+ {tc(3)} {kbi1(2)} {tc(3)+1n} {kbi1(3)} {tc(4)} {kbi1(3)}
+ {tc(4)+1n} {kbi1(4)} {tc(5)} {kbi1(4)} {tc(5)+1n} {kbi1(5)}
+ {tc(6)} {kbi1(5)} {tc(6)+1n} {kbi1(6)} {tc(7)} {kbi1(6)}
+ {tc(7)+1n} {kbi1(7)} {tc(8)} {kbi1(7)} {tc(8)+1n} {kbi1(8)}
+ {tc(9)} {kbi1(8)} {tc(9)+1n} {kbi1(9)})
vkbi0    kbi0_s 0 pwl(0 0 {trst} 0 {trst+1n} {kbi0(0)} {tc(1)} {kbi0(0)}
+ {tc(1)+1n} {kbi0(1)} {tc(2)} {kbi0(1)} {tc(2)+1n} {kbi0(2)}
+ {tc(3)} {kbi0(2)} {tc(3)+1n} {kbi0(3)} {tc(4)} {kbi0(3)}
+ {tc(4)+1n} {kbi0(4)} {tc(5)} {kbi0(4)} {tc(5)+1n} {kbi0(5)}
+ {tc(6)} {kbi0(5)} {tc(6)+1n} {kbi0(6)} {tc(7)} {kbi0(6)}
+ {tc(7)+1n} {kbi0(7)} {tc(8)} {kbi0(7)} {tc(8)+1n} {kbi0(8)}
+ {tc(9)} {kbi0(8)} {tc(9)+1n} {kbi0(9)})
vchopi   chopi_s 0 pwl(0 0 {trst} 0 {trst+1n} {chopi(0)} {tc(1)} {chopi(0)}
+ {tc(1)+1n} {chopi(1)} {tc(2)} {chopi(1)} {tc(2)+1n} {chopi(2)}
+ {tc(3)} {chopi(2)} {tc(3)+1n} {chopi(3)} {tc(4)} {chopi(3)}
+ {tc(4)+1n} {chopi(4)} {tc(5)} {chopi(4)} {tc(5)+1n} {chopi(5)}
+ {tc(6)} {chopi(5)} {tc(6)+1n} {chopi(6)} {tc(7)} {chopi(6)}
+ {tc(7)+1n} {chopi(7)} {tc(8)} {chopi(7)} {tc(8)+1n} {chopi(8)}
+ {tc(9)} {chopi(8)} {tc(9)+1n} {chopi(9)})
vpoli   poli_s 0 pwl(0 0 {trst} 0 {trst+1n} {vddd} {tc(stepb-polearly)} {vddd}
+ {tc(stepb-polearly)+1n} {mode > 0.5 ? vddd : 0})
vguardi guardi_s 0 pwl(0 0 {trst} 0 {trst+1n} {vddd} {tc(1)} {vddd}
+ {tc(1)+1n} {mode > 0.5 ? 0 : vddd})
vcrsi   coarsei_s 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {mode > 0.5 ? 0 : vddd})
vbypi   bypassi_s 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {mode > 0.5 ? 0 : vddd})
vrst1i  rst1i_s 0 pwl(0 0 {tc(1)} 0 {tc(1)+1n} {mode > 0.5 ? vddd : 0}
+ {2*period+20n} {mode > 0.5 ? vddd : 0} {2*period+21n} {vddd}
+ {tc(stepb)} {vddd} {tc(stepb)+1n} {mode > 0.5 ? vddd : 0}
+ {(stepb+1)*period+20n} {mode > 0.5 ? vddd : 0} {(stepb+1)*period+21n} {vddd})
vrst2i  rst2i_s 0 pwl(0 0 {2*period+20n} 0 {2*period+21n} {mode > 0.5 ? 0 : vddd}
+ {tc(stepb)} {mode > 0.5 ? 0 : vddd} {tc(stepb)+1n} 0
+ {(stepb+1)*period+20n} 0 {(stepb+1)*period+21n} {vddd})

rkbi4   kbi4_s    kbi4    1k
rkbi3   kbi3_s    kbi3    1k
rkbi2   kbi2_s    kbi2    1k
rkbi1   kbi1_s    kbi1    1k
rkbi0   kbi0_s    kbi0    1k
rguardi guardi_s  guardi  1k
rpoli   poli_s    poli    1k
rchopi  chopi_s   chopi   1k
rcrsi   coarsei_s coarsei 1k
rrst1i  rst1i_s   rst1i   1k
rrst2i  rst2i_s   rst2i   1k
rbypi   bypassi_s bypassi 1k

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
xtop   vdda vddd 0 clk clk_ctl bs
+      kbi4 kbi3 kbi2 kbi1 kbi0 guardi poli chopi coarsei rst1i rst2i bypassi
+      glow_zoom
cctl   clk_ctl 0 5f
cbs    bs      0 5f

* ----------------------------------------------------------------------------
* Step limit at the timer trips
* ----------------------------------------------------------------------------
* As in the conversion: breakpoints around each trip of the ph1 timer keep a
* Newton step from spanning the gate chain behind it. The pattern repeats
* every half period, 0.5 ns after each clk edge. Repeating it on the edge
* itself put two breakpoints one rounding step apart at a 20 us period,
* and the transient stopped there with 'timestep too small'.
vtrip  trip 0 pwl(0 0
+ {tripd-60n} 1 {tripd-55n} 0 {tripd-50n} 1 {tripd-45n} 0 {tripd-40n} 1
+ {tripd-35n} 0 {tripd-30n} 1 {tripd-25n} 0 {tripd-20n} 1 {tripd-17.5n} 0
+ {tripd-15n} 1 {tripd-12.5n} 0 {tripd-10n} 1 {tripd-7.5n} 0 {tripd-5n} 1
+ {tripd-2.5n} 0 {tripd+0n} 1 {tripd+2.5n} 0 {tripd+5n} 1 {tripd+7.5n} 0
+ {tripd+10n} 1 {tripd+12.5n} 0 {tripd+15n} 1
+ {half} 0) r=0 td=0.5n
rtrip  trip 0 1k

.options method=gear reltol=1e-4 xtrtol=7 cshunt=1e-17 chgtol=1e-15

.nodeset v(xtop.pbias)={vdd - 0.4} v(xtop.xptat.va)=0.65 v(xtop.xptat.vb)=0.65 v(xtop.ve1)=0.65
.nodeset v(xtop.ph1e)=0 v(xtop.ph1)=0 v(xtop.ph1b)={vddd} v(xtop.ph1d)=0 v(xtop.ph1db)={vddd}
.nodeset v(xtop.ph2e)={vddd} v(xtop.ph2)={vddd} v(xtop.ph2b)=0 v(xtop.ph2d)={vddd} v(xtop.ph2db)=0

.control
* ----------------------------------------------------------------------------
* Trip delay and operating point
* ----------------------------------------------------------------------------
* delay of the ph1 timer from the clk edge, at steps of 2 ns
save xtop.xclk.doneb1
let t_stop = period/2 + 2.8u
tran 1u $&t_stop 0 2n
let trip_at = 0
meas tran trip_at when v(xtop.xclk.doneb1)=0.5 fall=1
let trip_delay_s = trip_at - period/2
if trip_delay_s le 0
  echo "error: no trip of the ph1 timer"
  quit 1
end
set tripd_v = $&trip_delay_s
let trip_delay_us = 1e6*trip_delay_s
echo "trip_delay_us = $&trip_delay_us"
reset

* X_op from an operating point at reltol 1e-6, as in the conversion
option reltol=1e-6
op
let ve1_op = v(xtop.ve1)
let dvbe_op = v(xtop.ve5) - v(xtop.ve1)
let x_op = ve1_op/dvbe_op
let n_op = floor(x_op + 0.5)
let k_low = n_op - 1
let k_high = n_op + 1

* SAR path with every bit right, judged at the trial nearest its threshold
let sar_code = 16
let sar_probe = 16
let k_path = vector(6)*0
let n_trial = 1
let best = 1e30
let j = 1
while j le 5
  let k_path[$&j] = sar_code
  let distance = abs(x_op - (sar_code - 0.5))
  if distance lt best
    let best = distance
    let n_trial = j
  end
  if x_op lt (sar_code - 0.5)
    let sar_code = sar_code - sar_probe
  end
  let sar_probe = sar_probe/2
  let sar_code = sar_code + sar_probe
  let j = j + 1
end
set ve1_op_v = $&ve1_op
set ve5_op_v = $&v(xtop.ve5)
set x_op_v = $&x_op
let vddd_half = v(vddd)/2
set vddd_half_v = $&vddd_half
echo "x_op = $&x_op"

alterparam tripd = $tripd_v
alterparam klo = $&k_low
alterparam khi = $&k_high
let kp1 = k_path[1]
let kp2 = k_path[2]
let kp3 = k_path[3]
let kp4 = k_path[4]
let kp5 = k_path[5]
let kp_trial = k_path[n_trial]
alterparam kt1 = $&kp1
alterparam kt2 = $&kp2
alterparam kt3 = $&kp3
alterparam kt4 = $&kp4
alterparam kt5 = $&kp5
alterparam ntrial = $&n_trial
set n_trial_v = $&n_trial
set k_trial_v = $&kp_trial
set k_path_v = ( $&kp1 $&kp2 $&kp3 $&kp4 $&kp5 )
reset

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
option reltol=1e-4
save xtop.xint1.intp xtop.xint1.intn xtop.sump xtop.sumn xtop.ve1 xtop.ve5 xtop.xint1.linehi xtop.y1p xtop.y1n xtop.y2p xtop.y2n bs
if mode gt 0.5
  let t_end = ($n_trial_v + 1.5)*period + $tripd_v + 0.2u
else
  let t_end = (stepb + 4.5)*period + 0.1u
end
tran 1u $&t_end 0 50n
rusage all

let x_op = $x_op_v
let ve1_op = $ve1_op_v
let ve5_op = $ve5_op_v
let dvbe = ve5_op - ve1_op
let k_low = floor(x_op + 0.5) - 1
let k_high = k_low + 2
let k_trial = $k_trial_v
let n_trial = $n_trial_v
let k_path = vector(6)*0
let j = 1
foreach kp $k_path_v
  let k_path[$&j] = $kp
  let j = j + 1
end

* ----------------------------------------------------------------------------
* Coarse trial
* ----------------------------------------------------------------------------
* Trial c integrates in ph2 of cycle c and the latch fires at the ph1 that
* follows. bs is read where clk_ctl takes it. ve1 is read at the end of each
* trial's ph1, where the units let go of it.
if mode gt 0.5
  let y1d = v(xtop.y1p) - v(xtop.y1n)
  let y2d = v(xtop.y2p) - v(xtop.y2n)
  let c = 1
  while c le n_trial
    let t_sample = (c + 1)*period
    let ve1_sample = 1e30
    meas tran ve1_sample find v(xtop.ve1) at=$&t_sample
    if ve1_sample gt 1e29
      echo "error: ve1 of trial $&c not measured"
      quit 1
    end
    let t_held = (c + 1)*period - 20n
    let t_integrated = (c + 1.5)*period - 20n
    let y1_held = 1e30
    let y1_integrated = 1e30
    meas tran y1_held find y1d at=$&t_held
    meas tran y1_integrated find y1d at=$&t_integrated
    if (y1_held gt 1e29) or (y1_integrated gt 1e29)
      echo "error: y1 of trial $&c not measured"
      quit 1
    end
    let dve1_mv = 1e3*(ve1_sample - ve1_op)
    let k = k_path[$&c]
    let trial_ideal = x_op - k
    let y1_held_mv = 1e3*y1_held
    let y1_integrated_mv = 1e3*y1_integrated
    echo "k_t$&c = $&k"
    echo "ideal_t$&c = $&trial_ideal"
    echo "ve1_mv_t$&c = $&dve1_mv"
    echo "y1_held_mv_t$&c = $&y1_held_mv"
    echo "y1_mv_t$&c = $&y1_integrated_mv"
    let c = c + 1
  end
  let t_strobe = (n_trial + 1.5)*period
  let t_read = t_strobe + $tripd_v - 10n
  let y1_strobe = 1e30
  let y2_strobe = 1e30
  let bs_read = 1e30
  meas tran y1_strobe find y1d at=$&t_strobe
  meas tran y2_strobe find y2d at=$&t_strobe
  meas tran bs_read find v(bs) at=$&t_read
  if bs_read gt 1e29
    echo "error: coarse trial not measured"
    quit 1
  end

  * shares of y1 at the strobe: stored offset, charge of ph2 and its rest
  let vcint = (v(xtop.xint1.intp) - v(xtop.sump)) - (v(xtop.xint1.intn) - v(xtop.sumn))
  let vsum = v(xtop.sump) - v(xtop.sumn)
  let t_ph2 = (n_trial + 1)*period
  let t_held = t_ph2 - 20n
  let t_quarter = t_ph2 + period/4
  let t_late = t_ph2 + 3*period/8
  let vcint_held = 1e30
  let vcint_early = 1e30
  let vcint_quarter = 1e30
  let vcint_late = 1e30
  let vcint_strobe = 1e30
  let vsum_held = 1e30
  let vsum_strobe = 1e30
  let linehi_strobe = 1e30
  let t_early = t_ph2 + 30n
  meas tran vcint_held find vcint at=$&t_held
  meas tran vcint_early find vcint at=$&t_early
  meas tran vcint_quarter find vcint at=$&t_quarter
  meas tran vcint_late find vcint at=$&t_late
  meas tran vcint_strobe find vcint at=$&t_strobe
  meas tran vsum_held find vsum at=$&t_held
  meas tran vsum_strobe find vsum at=$&t_strobe
  meas tran linehi_strobe find v(xtop.xint1.linehi) at=$&t_strobe
  let step_mv = 1e3*dvbe/2
  let x_from_threshold = x_op - (k_trial - 0.5)
  let charge_mv = 1e3*(vcint_strobe - vcint_held)
  let charge_error_step = charge_mv/step_mv - x_from_threshold
  let stored_mv = 1e3*(vcint_held + vsum_strobe)
  let r_late = vcint_strobe - vcint_late
  let r_half = vcint_late - vcint_quarter
  let rho = abs(r_late/r_half)
  let tau_us = 1e6*(period/8)/ln(1/rho)
  let rest_step = 1e3*r_late*rho/(1 - rho)/step_mv
  echo "step_mv = $&step_mv"
  let vcint_held_mv = 1e3*vcint_held
  let vcint_early_mv = 1e3*vcint_early
  let vsum_held_mv = 1e3*vsum_held
  let vsum_strobe_mv = 1e3*vsum_strobe
  echo "vcint_held_mv = $&vcint_held_mv"
  echo "vcint_early_mv = $&vcint_early_mv"
  echo "vsum_held_mv = $&vsum_held_mv"
  echo "vsum_strobe_mv = $&vsum_strobe_mv"
  echo "stored_mv = $&stored_mv"
  echo "charge_mv = $&charge_mv"
  echo "charge_error_step = $&charge_error_step"
  echo "tau_us = $&tau_us"
  echo "rest_step = $&rest_step"
  let linehi_mv = 1e3*(linehi_strobe - ve5_op)
  echo "linehi_mv = $&linehi_mv"

  * reference share, from ve1 and linehi where the bottom plates let go
  let ve1_a = 1e30
  let ve1_b = 1e30
  let linehi_a = 1e30
  meas tran ve1_a find v(xtop.ve1) at=$&t_ph2
  meas tran ve1_b find v(xtop.ve1) at=$&t_strobe
  meas tran linehi_a find v(xtop.xint1.linehi) at=$&t_ph2
  let dve1_sum = (ve1_a - ve1_op) + (ve1_b - ve1_op)
  let dlinehi_sum = (linehi_a - ve5_op) + (linehi_strobe - ve5_op)
  let reference_step = (dve1_sum - (k_trial - 0.5)*(dlinehi_sum - dve1_sum))/(2*dvbe)
  let ve1_a_mv = 1e3*(ve1_a - ve1_op)
  let ve1_b_mv = 1e3*(ve1_b - ve1_op)
  let linehi_a_mv = 1e3*(linehi_a - ve5_op)
  echo "ve1_ph1_mv = $&ve1_a_mv"
  echo "ve1_ph2_mv = $&ve1_b_mv"
  echo "linehi_ph1_mv = $&linehi_a_mv"
  echo "reference_step = $&reference_step"

  let bit_kept = bs_read gt $vddd_half_v
  let bit_right = x_op gt (k_trial - 0.5)
  let coarse_bit_error = abs(bit_kept - bit_right)
  let y1_strobe_mv = 1e3*y1_strobe
  let y2_strobe_mv = 1e3*y2_strobe
  let sum_strobe_mv = 1e3*(y2_strobe + 2*y1_strobe)
  echo "n_trial = $&n_trial"
  echo "k_trial = $&k_trial"
  echo "x_from_threshold = $&x_from_threshold"
  echo "bit_kept = $&bit_kept"
  echo "coarse_bit_error = $&coarse_bit_error"
  echo "y1_strobe_mv = $&y1_strobe_mv"
  echo "y2_strobe_mv = $&y2_strobe_mv"
  echo "comparator_sum_mv = $&sum_strobe_mv"
  quit 0
end

* ----------------------------------------------------------------------------
* Charge of each fine cycle
* ----------------------------------------------------------------------------
* The differential charge on Cint1 (four units) is read across ph2, in units
* of 2 Cs dV_BE. Three readings in the second half of ph2 give the time
* constant of the transfer and the charge still to come at its end.
let vcint = (v(xtop.xint1.intp) - v(xtop.sump)) - (v(xtop.xint1.intn) - v(xtop.sumn))
let ideal = vector(10)*0
let error = vector(10)*0
let c = 1
while c le stepb + 3
  if c lt stepb
    let p = c - 1
    let sense = 1
  else
    let p = c - stepb
    let sense = -1
  end
  let k = k_low + (k_high - k_low)*(floor(p/2) - 2*floor(p/4))
  let t_start = (c + 1)*period
  let t_half = t_start + period/4
  let t_late = t_start + 3*period/8
  let t_end = t_start + period/2
  let v_start = 1e30
  let v_half = 1e30
  let v_late = 1e30
  let v_end = 1e30
  let ve1_end = 1e30
  let linehi_end = 1e30
  meas tran v_start find vcint at=$&t_start
  meas tran v_half find vcint at=$&t_half
  meas tran v_late find vcint at=$&t_late
  meas tran v_end find vcint at=$&t_end
  meas tran ve1_end find v(xtop.ve1) at=$&t_start
  meas tran linehi_end find v(xtop.xint1.linehi) at=$&t_end
  let missing = (v_start gt 1e29) + (v_half gt 1e29) + (v_late gt 1e29) + (v_end gt 1e29) + (ve1_end gt 1e29) + (linehi_end gt 1e29)
  if missing gt 0
    echo "error: cycle $&c not measured"
    quit 1
  end
  let q = sense*2*(v_end - v_start)/dvbe
  let q_ideal = x_op - k
  let q_error = q - q_ideal
  let r_late = v_end - v_late
  let r_half = v_late - v_half
  let rho = abs(r_late/r_half)
  let tau_us = 1e6*(period/8)/ln(1/rho)
  let rest = sense*2*r_late/dvbe*rho/(1 - rho)
  let dve1_mv = 1e3*(ve1_end - ve1_op)
  let dlinehi_mv = 1e3*(linehi_end - ve5_op)
  let ideal[$&c] = q_ideal
  let error[$&c] = q_error
  echo "k_c$&c = $&k"
  echo "charge_c$&c = $&q"
  echo "error_c$&c = $&q_error"
  echo "tau_us_c$&c = $&tau_us"
  echo "rest_c$&c = $&rest"
  echo "ve1_mv_c$&c = $&dve1_mv"
  echo "linehi_mv_c$&c = $&dlinehi_mv"
  if c eq stepb
    echo "ve1_stepb_mv = $&dve1_mv"
  end
  if c eq stepb - polearly
    echo "ve1_polstep_mv = $&dve1_mv"
  end
  let c = c + 1
end

* ----------------------------------------------------------------------------
* Gain, memory and offset parts
* ----------------------------------------------------------------------------
* error = g ideal + m ideal_before + offset, solved from the last three cycles
* of each step. Only the offset moves X, one for one. The first cycle of step
* A starts from idle, not from a coarse step, so it is printed and not judged,
* and neither is the cycle before step B.
if stepb ne 6
  quit 0
end
let worst_offset = 0
let worst_gain = 0
let first = 2
while first le stepb + 1
  let i1 = first
  let i2 = first + 1
  let i3 = first + 2
  let a1 = ideal[$&i1]
  let a2 = ideal[$&i2]
  let a3 = ideal[$&i3]
  let i0 = first - 1
  let b1 = ideal[$&i0]
  let b2 = a1
  let b3 = a2
  let e1 = error[$&i1]
  let e2 = error[$&i2]
  let e3 = error[$&i3]
  let det = a1*(b2 - b3) - b1*(a2 - a3) + (a2*b3 - a3*b2)
  let g = (e1*(b2 - b3) - b1*(e2 - e3) + (e2*b3 - e3*b2))/det
  let m = (a1*(e2 - e3) - e1*(a2 - a3) + (a2*e3 - a3*e2))/det
  let offset = (a1*(b2*e3 - b3*e2) - b1*(a2*e3 - a3*e2) + e1*(a2*b3 - a3*b2))/det
  let gain_percent = 100*g
  let memory_percent = 100*m
  let step = 1 + (first gt stepb)
  echo "gain_percent_step$&step = $&gain_percent"
  echo "memory_percent_step$&step = $&memory_percent"
  echo "offset_step$&step = $&offset"
  let worst_offset = (worst_offset + abs(offset) + abs(worst_offset - abs(offset)))/2
  let worst_gain = (worst_gain + abs(gain_percent) + abs(worst_gain - abs(gain_percent)))/2
  let first = first + stepb - 1
end

* first cycle of step B, with nothing carried over
let offset_first_b = error[$&stepb] - g*ideal[$&stepb]
echo "offset_first_b = $&offset_first_b"
let worst_offset = (worst_offset + abs(offset_first_b) + abs(worst_offset - abs(offset_first_b)))/2
echo "worst_offset = $&worst_offset"
echo "worst_gain_percent = $&worst_gain"
.endc
.end
