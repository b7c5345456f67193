============================
glow-zoom design notes
============================

Each entry records a failure met while the blocks were designed, its cause
and the fix. Figures come from ngspice runs of the block named, at the corner
named, with the kit's models.

1. PTAT generator
=================

1.1 Unit current low at typical
-------------------------------
The first sizing of the rhigh resistor (4 x 49.5 um) gave 84 nA in the 1x
core branch at tt instead of 100 nA. The npn13G2 base current and the
resistor's contact ends were not in the hand estimate. The resistor was
shortened to 4 x 41.5 um, which gives 100.5 nA and X_op = 14.19 at tt.

1.2 No start-up at slow_cold
----------------------------
The first start-up branch sensed va, the node of the 1x diode, and released when
va passed about 0.3 V. At slow_cold the transient from a 10 us supply ramp
ended with 3 pA in the core (ptat_startup, slow_cold, 1 ms). With no current
va still floats near 0.55 V when cold, so the detector released at once. The
detector now senses the amplifier's own tail bias current through an NMOS
mirror of nbias, which exists only once the loop conducts. The same bench
then settles in 24 us (tt), 30 us (slow_cold) and 18 us (fast_hot).

1.3 Start-up pull-up current
----------------------------
A single 0.15/40 um PMOS pull-up with its gate at va drew 14 nA at tt and
52 nA at fast_hot once the loop ran. Two such devices in series halve it
(6.7 nA at tt), which keeps ptat_gen at 0.33 uA against its 0.35 uA budget.

2. Second integrator
====================

2.1 Integration sign
--------------------
The first netlist sampled y1p on the P-side capacitor, which integrated
-a2 y1 (int2 dev bench, tt: -9.3 mV per cycle for +20 mV at y1). The sampling
inputs are crossed, so y2 now accumulates +0.465 y1 per cycle.

2.2 AC bench operating point
----------------------------
With the CMFB node tied to pbias through an inductor, the output common
mode settled at 0.40 V, far from the 0.60 V that the switched-capacitor loop
sets, so the measured gain described another circuit. A bench-only source
that holds the node at pbias plus the output common mode minus vcm fixed
that at tt, but at slow_cold .op converged to a false solution with pbias at
-0.92 V, held there by transmission gates conducting below ground. The
source is clamped at 0.3 V, and all three corners then solve to the expected
point.

2.3 No DC path in ph2
---------------------
With the operating point moved into ph2 (section 7.6), int2's OTA gates
touched only capacitors and open switches, and .op failed in every homotopy.
int2 is now held in reset (gates to outputs) throughout the bypass as well
as in ph1 of the first fine cycle, so its gates have a DC path in either
phase while the controller is idle or in coarse steps.

3. Comparator
=============

3.1 Operating point with strobe high
------------------------------------
With strobe high at DC (clk low, the first phase) the latch is evaluating and
the summing nodes float, and .op failed at slow_cold with 'timestep too
small'. The strobe was made a pulse at the start of the first phase (ph1 AND
pre in clkgen), so at DC the latch and the summing nodes are held in reset.

3.2 Metastable SR latch at DC
-----------------------------
In the whole circuit the SR latch after the StrongARM settled at its
metastable point in .op (bs = 0.594 V at tt) and drew 24 uA through both
NOR gates, which also sat on the bridge threshold into the controller. The
latch is now cleared while strobe is low, so it has one DC state, and holds
the decision from the strobe rise until well after clk_ctl. Its spare input
is grounded on the other side, so both StrongARM outputs see equal loads.

3.3 Decision bias
-----------------
A sweep of y1 alone (comparator dev bench, no mismatch) decides correctly
for |y1| of 2 mV and more at tt, slow_cold and fast_hot, and leans towards
bs = 1 below that: the common-mode rise of both StrongARM outputs reaches the
SR latch before regeneration has split them. About 1.5 mV at y1 is 0.09 of a
coarse step at -40 C, within the 0.3 step that the coarse step allows, and
the fine step shapes it away. It is left as it is in the first cut.

3.4 Share and fire from the phases
----------------------------------
The second clock generator sequences the comparator with the phases alone
(track in ph2, share in ph1, fire on ph1d), which removed its two kit delay
gates. ph1d comes only two inverter delays after the share switches close,
while the shared bottom plates settle through minimum transmission gates,
so two long inverters (L = 0.5 um) hold the StrongARM off a little longer.
Inverters of L = 2 um cost 8 % more Newton iterations on a 60 us window,
and wide share switches with kit inverters 60 % more.

4. First integrator
===================

4.1 Gain at hot corners
-----------------------
With the input and output common modes equal, the input pair had about
0.11 V of drain headroom and the OTA gain fell to 48 dB to 56 dB at 85 C
(ota1_ac dev runs). The output common mode vcmo now sits about 0.27 V above
the input common mode vcm through rhigh in one 200 nA chain, and the pair and
NMOS cascodes are 4/15 um, because NMOS gm/gds limits the gain in this kit.
ota1_ac then gives 62 dB to 70 dB over the corners and supply ends.

4.2 First fine cycle after the coarse step
------------------------------------------
With the coarse-step offset storage at vcmo, every top plate jumped 0.28 V at
the first fine ph1 and dumped about 1 pC into vcm, which drifted into ve1.
That cycle transferred 17 mV instead of 25.3 mV at tt (sequence dev run). The
offset is now stored at vcm through a level-shift capacitor between y1 and
the summing node, with the Cint1 output plates shorted, so nothing jumps at
the change of step. The first fine cycle then lies within 0.3 % of the
others at tt and within 3 % at slow_cold.

4.3 Bottom plates of unselected units
-------------------------------------
Unselected units held at vssa moved between vssa and the rails when kb
changed, kicked vcm, and took up to 53 mV off ve1 in the coarse steps. They
are now parked on the reference that their side's selected units take in
ph1, so a kb change inside pre moves no bottom plate. Their top plates still
join the summing node in ph2, so the offset charge does not depend on k.

4.4 Idle state
--------------
With no unit selected, idle integrated V_BE every ph2 and left y1 at 0.30 V
before the first coarse step. The clear of the summing nodes and y1 is held
in both phases while idle.

4.5 ve1 dip at the phase edges
------------------------------
Cs and the rail reached ve1 through unequal switches and ve1 dipped 0.25 V,
which stopped the transient in the npn at tt. 0.6 pF of cap_cmim on ve1 and
on ve5 inside int1 holds the dip to about 30 mV.

5. Clock generator
==================

5.1 Non-overlap too long
------------------------
A PMOS mirror of w=4u l=10u feeding the starved stage gave a gap of 67 ns to
81 ns at tt, from the drain capacitance and channel charge of the long
device. Short-L NMOS sinks from a local diode give 9 ns to 20 ns over the
corners.

5.2 Kicks on the bias lines
---------------------------
Switch kicks on an undecoupled bias node made the gap 26 ns to 53 ns and
asymmetric, and a switch above the PMOS mirror moved pbias by 6 mV at the
strobe edges. The fast sinks have their own diode with 300 fF of cap_cmim,
and every timer current runs through NMOS mirrors, so pbias only feeds two
quarter-unit PMOS devices.

5.3 Timer spread and early flips
--------------------------------
The pre pulse after ph1 was 10 % longer than after ph2, because the clk_ctl
sink switch kicked the timer bias; both timers are now always on, with
clk_ctl gated by ph1. pre fell to 0.45 us at fast_hot, under its 0.6 us
floor, from the 2.9x spread of the PTAT current; a timer diode shorter than
its sinks cuts the spread to 1.23x. A latch on the ramp capacitor flipped up
to 20 % early at long time steps, so the latches act on the small inverter
node. Crowbar current in kit gates fed by the slow latch node raised vddd to
300 nA at tt, and a long-L second inverter now drives them.

5.4 Second clock generator
--------------------------
The first generator spent about 45 % of a conversion's time points in its
two starved 19 ns gaps and about a quarter in timer ramps that ended in
weak-feedback latches (design review, R13). It was replaced by a four-phase
generator of kit gates (a cross-coupled NOR pair, each followed by four
inverters), whose non-overlap is a few gate delays, and by two precharge
timers, one per phase, each a ramp capacitor held high while its phase is
low and discharged by a mirrored 25 nA sink, ending in a long inverter. The
NOR outputs set int1's top plates through one gate pair there, and the
delayed phases, four inverters after the NOR outputs, drive the bottom
plates. int1's own phase decode went with it: the polarity swap exchanges
the reference lines instead of the phases, and a side's unselected units
park on its ph1 line. The whole circuit went from 551 MOS devices to 453,
and to 447 with the later changes of sections 7.7 and 7.12, and the time
per Newton iteration from 6.4 ms to about 3.3 ms. A 60 us window (tt, reltol 1e-4) still spends about 150 time points
at each clock edge, in the cascade of the phase generator, and 65 to 105 at
each timer crossing, about 550 accepted time points a cycle in all. Six
inverters a side in place of four cost 5 % more Newton iterations.

6. Controller and co-simulation
===============================

6.1 Output vector width
-----------------------
With one 34-bit output vector, bits 33 and 32 read back as bits 1 and 0 (kb
read 4 instead of 16), because the ngspice shim shifts a 32-bit value. The
outputs are split into a 13-bit and a 21-bit vector.

6.2 Library name and path
-------------------------
vlnggen names its library after the first source ending in .v, and ngspice
expands environment variables in .include paths but not in model strings.
make links the wrapper as controller_cosim.v and writes a .mod file with the
library's absolute path, which the decks include through $ROOT.

6.3 Zero comparator input in the test
-------------------------------------
At X = 14.19 the comparator input of the test's loop is exactly zero in
cycle 24 of both steps, and double precision decided it one way in step A
and the other in step B. The test's loop runs in integers, so a zero input
decides 0, as the bs equation says.

7. Whole circuit
================

7.1 Controller outputs at the operating point
---------------------------------------------
d_cosim holds every output at 0 through the operating point, so int1 and int2
were not idle there, the CMFB nodes had no DC path and .op failed. The
wrapper now puts out coarse, rst1, rst2 and bypass inverted, clkgen's drivers
for them are inverters, and an all-zero controller reads as idle. While
rst_n is low the wrapper also puts out the reset values itself, because the
co-simulation has no reset edge at time zero.

7.2 Second operating point
--------------------------
A separate .op followed by the transient failed in the transient's own
operating point ('timestep too small'), though each alone converges. The
conversion deck runs the transient only and takes X_op from its first
point, which is the operating point of the same netlist.

7.3 Transient stops at phase edges
----------------------------------
Sections 7.3 to 7.5 describe the first cut, whose clock generator was
replaced (section 5.4).

The whole-circuit transient stopped with 'timestep too small' between 6 us
and 101 us, always naming an npn13G2 instance of ptat_gen or bipolar_core
(conversion deck at tt, 120 us windows). The following did not cure it:
rshunt of 1e11 and 1e12, abstol from 1e-11 to 1e-9, vntol 5e-5, gmin 1e-11
and 1e-10, Gear of order 1 and 2, trapezoidal integration, a maximum step of
50 ns and 100 ns, the KLU solver, reltol 5e-3, the npn's self-heating
switched on and off, and a tie of the npn's internal substrate node. The
following diagnosis runs, which are not part of the product, narrowed it
down. Ideal diodes in place of the npn13G2 still stopped (at 40 us), and so
did ideal resistors in place of rhigh and a run without the controller, so
the bipolar model itself is not the cause. ptat_gen, bipolar_core and clkgen
alone ran 300 us. Adding int1 stopped at 31 us, at the first offset-storage
edge, while the same int1 driven by ideal 1 ns phases ran 150 us. With 0.6 pF
of decoupling, ve1 dipped about 30 mV at the clkgen edges; 2.4 pF on ve1 and
ve5 inside int1 holds the dip near 8 mV, and that run passed 150 us with
reltol 1e-3.

Two more changes made the failure rarer without removing it. clkgen's pre
now rises inside the non-overlap gap, so no phase starts with the ve5 path
briefly on ahead of ve5r. ptat_gen carries 1 pF on va and on vb against
kicks through the amplifier's gate-drain capacitance, which lowers its loop
phase margin from 84 deg to 65 deg at tt and 59 deg at slow_cold (ptat_loop). With both, 120 us
windows passed at fast_hot and at tt with 85 C and 1.32 V, and stopped at
31 us (tt) and 35 us (slow_cold). reltol 1e-4 with the XSPICE default of
trtol got a 120 us window through with the earlier netlist, at about three
times the CPU time. The rows of the conversion bench stay pending.

7.4 CPU time of the conversion
------------------------------
The budget for one conversion at tt is 6 CPU minutes. With reltol 1e-3
the circuit of about 650 PSP transistors runs at roughly 1 s to 3 s of CPU
per microsecond of simulated time, so a conversion of 880 us takes well
over that. The figure is printed by the conversion bench as cpu_s. Most of
the cost is in the evaluation of the PSP devices at the clock edges, and the
transistor count of the switch logic is the main lever left.

7.5 A conversion run to its end
-------------------------------
With reltol 1e-4, the XSPICE default of trtol and the 10 aF shunt, a
development copy of the conversion deck ran at tt to its end (2125 s of
CPU). Its figures, from the same measurement script as the bench:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - n (X_op = 14.1907)
     - 14, n_error 0
     - 0
   * - X
     - 14.2271, x_error +0.036
     - +-0.02
   * - int1_swing_mv
     - 49.9
     - 150
   * - supply_current_ua
     - 2.91
     - 4.0

The same settings in the bench would put CI past its time limit at 13
points, so the bench keeps reltol 1e-3 and stays pending.

7.6 Operating point of the second cut
-------------------------------------
The conversion deck now solves its operating point with clk high (ph2),
where the comparator's summing nodes are held at ground, and takes X_op from
a separate .op at reltol 1e-6 before the transient (design review, R20). The
.op failed in every homotopy until two faults were found. The phase
generator's NOR loop, with about fourteen gains in its ring, took gmin and
source stepping to a wrong state, so the deck gives its nodes a .nodeset in
ph2. int2's gates had no DC path in ph2 (section 2.3). The second operating
point, that of the transient, then converges too, which section 7.2 had not
found.

7.7 First fine cycle lost
-------------------------
The first whole conversion with the second clock generator (tt, reltol
1e-4) read X = 14.1597 for X_op = 14.1900, an x_error of -0.030. y1 at the
end of the first fine cycle of each step was about 0 mV, where 25 mV was
due. int1's late signal was taken from clk_ctl, which falls only a few
nanoseconds after ph2 has started, so the clear of the summing nodes (late
AND rst1) still held them at vcm while the bottom plates moved, and the
whole first charge went into vcm. late is now ph1 AND the ph1 timer's
output, so it ends with ph1. The same run then read X = 14.1880, an
x_error of -0.002.

That figure still hid a second wipe of the same cycle, found in the timing
review (design review, T1). late rises with clk_ctl in the next ph1, and the
controller's rst1 fell only 13 ns later, so the clear held y1 and the
summing nodes for 13 ns and lost the first cycle's charge again. In a fine
step the controller now drops rst1 and rst2 on the falling clk_ctl edge, at
the end of the ph1 in which it raised them. With both wipes removed the
reviewer's copy of the deck read X = 14.220, 0.030 high, which is the error
of section 7.12.

7.8 Simulator options and cost
------------------------------
The options were chosen on a 60 us window of the conversion deck at tt,
with the same tran line and an early stop, from Newton iterations and time
points counted by rusage. Six runs shared the machine, so their CPU times
do not compare. The first row is the deck as first written, with 10 ns
clock edges and 20 ns edges at the controller's bridges. Every other row
has 1 ns edges, which the deck keeps.

.. list-table::
   :header-rows: 1

   * - Options
     - Newton iterations
     - Accepted points
     - Rejected points
   * - gear, reltol 1e-4, slow edges
     - 29,071
     - 3,362
     - 1,392
   * - gear, reltol 1e-4
     - 19,685
     - 3,100
     - 1,227
   * - gear, reltol 1e-3
     - 23,478
     - 1,025
     - 338
   * - gear, reltol 1e-4, abstol 1e-10
     - 19,898
     - 1,201
     - 496
   * - gear, reltol 1e-4, itl4 30
     - 19,685
     - 3,100
     - 1,227
   * - gear, reltol 1e-4, maxord 1
     - 69,775
     - 11,809
     - 10,446
   * - gear, reltol 1e-4, tmax 100 ns
     - 21,667
     - 3,421
     - 1,199
   * - gear, reltol 1e-4, rshunt 1e12
     - 21,623
     - 3,146
     - 1,222
   * - trap, reltol 1e-4
     - 15,436
     - 2,140
     - 823
   * - trap, reltol 1e-4, tmax 100 ns
     - 16,869
     - 2,537
     - 791
   * - trap, reltol 2e-4
     - 20,866
     - 1,030
     - 376

Looser tolerances save time points but not Newton iterations, which rise to
15 to 23 a point, so reltol 1e-4 is kept. Replacing the eight npn13G2 of
ptat_gen's 8x branch by one device of Nx = 8 did not lower the count
(21,785 iterations) and was not kept.

7.9 Stops at the controller's step
----------------------------------
With the second clock generator the transient still stopped now and then
with 'timestep too small', naming an npn13G2 of ptat_gen or bipolar_core:
at 41 us and at 611 us at tt (reltol 1e-4, the second with trapezoidal
integration), at 275 us at tt with reltol 1e-5, and at 27 us, 47 us and
132 us at slow_cold. Most stops fell just before the ph1 timer's end, where
clk_ctl rises and the controller's bridges switch, after a step of about
0.4 us. The stop was repeatable to the picosecond in a given deck, but moved
or went away with changes that do not touch the circuit, such as the list
of saved vectors. At slow_cold the deck stopped at 46.77 us, and at
26.70 us with a hysteresis of 0.3 to 0.7 vddd at the bridges' inputs. From
the second of these, the following were tried:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - itl4 100
     - stops at 26.70 us
   * - KLU in place of Sparse 1.3
     - stops at 46.77 us
   * - gmin 1e-10
     - stops at 27.08 us
   * - kit inverter as the timer's threshold
     - stops at 26.79 us
   * - abstol 1e-11 or 1e-10
     - passes 60 us, but the tt deck then stopped at 41 us
   * - clk_ctl held low at the controller's input
     - passes 60 us
   * - steps of at most 50 ns
     - passes 60 us, with fewer Newton iterations than the failing run

The deck limits the step to 50 ns. With that limit the four points at
-40 C still stopped (at 82 us to 312 us) while those at 27 C and 85 C ran
to the end. At tt, -40 C, 1.14 V (stop at 81.5 us) a shunt of 10 aF on every
node (cshunt) and abstol 1e-11 each carried the run to its end, with 308,614
and 302,964 Newton iterations. The deck now adds the 10 aF shunt and keeps
the default abstol.

This is no cure. In the clean-clone CI run of the deck with the shunt and
the review's fixes, seven of the twelve corner points stopped, among them
slow_cold at 85 C and 1.14 V at 6.04 us, while the controller was still held
in reset. That point is the quickest case to study: it stops in a minute
with the shunt, and passes 15 us without it or with abstol 1e-11 added. At
the stop the ph1 timer was crossing, doneb1 was half way down and clk_ctl
was about to cross the bridge's threshold, as in the slow_cold stops above,
where holding clk_ctl at the bridge's input let the run pass. The stop
therefore looks tied to the bridge event at clk_ctl more than to the
npn13G2 that ngspice names, but this is not proven.

7.10 Accuracy of the options
----------------------------
The deck runs the transient at reltol 1e-4 with the XSPICE trtol put back
to 7, steps of at most 50 ns and a 10 aF shunt on every node. A reference
run of the same deck at tt with reltol 1e-5 (and the same trtol, step limit
and shunt) gave:

.. list-table::
   :header-rows: 1

   * - Run at tt
     - X (X_op 14.1900)
     - int1 swing
     - Supply current
     - Newton iterations
     - Time points
   * - reltol 1e-4, as committed
     - 14.1782
     - 47.78 mV
     - 3.165 uA
     - 344,121
     - 75,984
   * - reltol 1e-5, reference
     - 14.1792
     - 40.28 mV
     - 3.161 uA
     - 461,954
     - 137,321

X differs by 0.0010, within the 0.005 asked of an option set at tt. One
count of either step's weighted sum moves X by about 0.0012. The swing
follows the bitstream, which differs between the runs, and both stay far
inside 150 mV. Both runs shared the machine with others, so their CPU times
(1,401 s and 1,938 s) are not compared. An earlier pair without the node
shunt, on the netlist before the timing review, read the same X word at
both tolerances (14.1841). No reference has been run at a corner point,
because the cold points still stop (section 7.9).

7.11 Reference decoupling
-------------------------
ve1 and ve5 carry 2.4 pF each inside int1. At each phase start Cs draws
Cs V_BE from ve1 through its two minimum switches within a few
nanoseconds, while the rail returns k Cs dV_BE through the group switches
over some 50 ns, so ve1 dips before the two charges cancel. In development
runs of the conversion deck at tt, ve1 dipped 11 mV to 13 mV with 2.4 pF
and 35 mV to 37 mV with 0.6 pF, and in both cases came back within 10 uV of
its final value 3.0 us to 4.3 us into the 4.9 us phase. The smaller
capacitor did not settle sooner, so the larger one is kept for the smaller
dip. ve5 dipped 0.4 mV to 0.7 mV with 2.4 pF and about 1.1 mV with 0.6 pF,
since ve5r carries the precharge.

7.12 Top-plate switches at vcm
------------------------------
With both wipes of section 7.7 removed, X still read about 0.030 high at
tt, the error of the first cut (design review, R14). A sequence run of int1
with the real clock generator, bias and core, with its summing nodes held
at vcm and the charge into them integrated each ph2 (tt, reltol 1e-5),
compared the charge of one cycle with C times the bottom plates' step:

.. list-table::
   :header-rows: 1

   * - Case, second cycle
     - Charge
     - Error, transmission gates
     - Error, NMOS alone
   * - Cs alone
     - 66 fC
     - +0.18 fC (+0.27 %)
     - -0.010 fC (-0.015 %)
   * - k = 13 alone
     - 61 fC
     - not run
     - +0.002 fC
   * - Cs and k = 13, step A
     - -5.4 fC
     - -0.16 fC
     - -0.009 fC
   * - Cs and k = 15, step A
     - +3.9 fC
     - -0.16 fC
     - -0.010 fC

The error did not depend on k and changed sign with pol, so the polarity
pair did not cancel it. Against about 4.7 fC a step of k it is worth 0.034
in X, and 0.036 with the real OTA in place of the held summing nodes. A
PMOS at vcm (0.42 V) hardly conducts, but its gate switched one int1 gate
ahead of the NMOS turn-off. At the end of ph1 that edge lifted both top
plates by about 22 mV while they were still tied to vcm, which rose 16 mV,
and the two Cs bottom plates followed unequally (21 mV and 14 mV), since one
is held at ve1 through two minimum transmission gates and the other at
ground through a driven NMOS. The k units sit near 0.6 V on both sides, so
their share was common mode. Four more inverters on the bottom-plate phases
only brought the Cs error from -0.182 fC to -0.143 fC. With NMOS top-plate
switches the error fell under 0.01 fC, on the first netlist of the second
cut and on the one with ph1e and ph2e alike.

A ten-cycle run of the same bench with the fix (k = 13 and 15, step A)
gave X = 14.1833 from the charges against X_op = 14.1899. The charge
transfer accounts for +0.0025 of that and the front end for -0.0091: at the
end of ph2 ve1 sat 20 uV above and ve5 19.5 uV below their ph1 values, which
through the parked units is worth about -0.008 in X, and it was still
moving after ten cycles. This is a candidate for the -0.012 left at tt
(section 8, attempt 4), not yet confirmed in a whole conversion.

8. Attempts at x_typical
========================

Attempt 1. The tt run of section 7.5 reads X 0.036 high, or 0.25 %,
outside the specification's +-0.02. A gain mismatch of that size between the
V_BE path and the dV_BE path would explain it. The int1 sequence run at
slow_cold fitted gains of 0.918 on the V_BE path and 0.913 on the dV_BE path
per cycle, a 0.6 % mismatch, but no such fit was made at tt, so the cause was
not confirmed in the first cut.

Attempt 2. The second clock generator and the line-based polarity swap
(section 5.4) read X = 14.1597 for X_op = 14.1900 at tt, 0.030 low, from the
lost first fine cycle of section 7.7.

Attempt 3. With late ending with ph1, the same deck read X = 14.1880
(x_error -0.002), and with steps of at most 50 ns X = 14.1841 (x_error
-0.006), inside the specification's +-0.02. The timing review then showed
that the first fine cycle was still wiped once (design review, T1), and
that without that wipe X read 0.030 high. The row was met by two errors
that cancelled, so this attempt does not count as a fix.

Attempt 4. With the controller's clears ending at the end of ph1, pre over
the gaps and NMOS top-plate switches (section 7.12), the deck as committed
read X = 14.1782 for X_op = 14.1900 at tt, an x_error of -0.012, inside the
specification's +-0.02. The remaining error is not traced yet. The same
deck read -0.005 at fast_hot, 85 C, 1.32 V, where it had read -0.045 with
transmission gates on the top plates.
