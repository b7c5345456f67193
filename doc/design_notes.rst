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
for a y1 of 2 mV and more in magnitude at tt, slow_cold and fast_hot, and leans towards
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

3.5 Decision lean
-----------------
The SR latch of section 3.2 was cleared to bs = 0 with bsb high. Both
StrongARM outputs rise from ground before they split, so win could pull
bsb low, and set bs, before lose had fallen back. A copy of the comparator
alone with ideal phases (development run of the worktree, tt, -40 C,
1.32 V, y2 flat) decided +0.4 mV at y1 correctly and read bs = 1 for
-0.2 mV, as the design review found (finding V2).

Each StrongARM output now drives its own inverter, and the inverted outputs
feed a pair of cross-coupled NOR2 gates. In reset both latch outputs are
low, either side can raise only its own output, and the latch ends in the
state the StrongARM ends in, so a common-mode rise favours neither side.
The two inverters and two NOR2 gates have the 12 transistors of the two
NOR3 gates they replace, and bs is low whenever the StrongARM is in reset.
The same copy then decided +0.4, -0.2, +0.2, -0.2 and +0.2 mV correctly.
With the model bench's comparator deck at tt and 30 C over the six fixed
seeds of section 3.7, every flip point moved up, by 0.04 mV to 0.31 mV, and
their rms went from 2.00 mV to 1.95 mV (development runs of the worktree).
The model bench at tt with its 20 samples (commit bfed1c7) read
comparator_offset_steps of at most 0.174, against 0.183 in section 9.4,
and error_c of at most 0.845 C (sample 12). It was not rerun at slow_cold
or fast_hot.

comparator_decision now decides +-0.4 mV and +-0.8 mV at y1, first with y2
flat and then with y2 = y1 as in bypass, and prints the worst decision time
and the number of wrong decisions. Its figures with the new latch (commit
c7ec815) are in the table below. The -40 C row moves the supply alone, so
vddd stays at 1.2 V, and its inputs are halved to +-0.2 mV by
`--at da=0.1m --at db=0.1m`.

.. list-table::
   :header-rows: 1

   * - Corner and point
     - Inputs at y1
     - Wrong decisions
     - Decision time, worst
   * - tt
     - +-0.4 mV, +-0.8 mV
     - 0 of 8
     - 47.3 ns
   * - slow_cold
     - +-0.4 mV, +-0.8 mV
     - 0 of 8
     - 45.1 ns
   * - fast_hot
     - +-0.4 mV, +-0.8 mV
     - 0 of 8
     - 49.7 ns
   * - tt, -40 C, 1.32 V
     - +-0.2 mV
     - 0 of 8
     - 35.2 ns

3.6 Guard capacitor ratio
-------------------------
The half step of the coarse search comes from the guard of int1, drawn as a
6 x 3 um cap_cmim against 6 x 6 um units. The kit's model adds 0.04 fF per
um of edge to 1.5 fF/um2 of area, so halving the length halved the area but
not the edge, and Cg/Cs read 0.5044, a shift of 0.0044 step in every coarse
threshold. Two whole units in series would hold the ratio whatever the
plate spread, but their middle node has no DC path, and a test deck of that
pair failed its operating point (singular matrix at the middle node), which
in the conversion deck would silently become a transient start. The guard
is now 6 x 2.975 um, where area and edge together come to half a unit.

The table below gives the ratio from an AC bench of the kit's cap_cmim at
1 MHz in each corner's capacitor section and temperature (development run
of the worktree).

.. list-table::
   :header-rows: 1

   * - Corner
     - Cs
     - Cg, 6 x 2.975 um
     - Cg/Cs
     - Cg/Cs, 6 x 3 um
   * - tt, cap_typ, 27 C
     - 54.960 fF
     - 27.493 fF
     - 0.50024
     - 0.50437
   * - slow_cold, cap_wcs, -40 C
     - 60.346 fF
     - 30.163 fF
     - 0.49984
     - 0.50398
   * - fast_hot, cap_bcs, 85 C
     - 49.571 fF
     - 24.821 fF
     - 0.50072
     - 0.50484

The fit rests on the model's edge term, and a spread of the plate edge that
the model does not carry would move it, where a series pair of whole units
would not. The drawn int1 was rebuilt with `make layout` and matches its
schematic in the LVS check of signoff/int1.toml (commit c7ec815), and its
extracted netlist holds both guards at l = 2.975 um. That check matches
sizes to 1 %, so it would have passed the 3 um plate as well.

3.7 Attempts at a fast decision
-------------------------------
The starved latch takes 45 ns to 47 ns from the firing edge to a settled bs
(comparator_decision, tt, commit c7ec815), which keeps the conversion deck
at chgtol 1e-15 (design review, finding V4). The aim was 5 ns at every
corner with the offset of section 9.4. Each attempt below was a development
run of the worktree on the comparator alone with ideal phases, y2 flat and
decisions at +-0.2 mV and +-0.4 mV at y1. Its offset is the spread of the
flip point at y1 at tt and 30 C over six fixed seeds of the kit's mismatch
models, found with the model bench's comparator deck (search of +-20 mV in
10 steps). None of them changed the device count, except the tail boost,
which added two.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Decision, slow_cold
     - Offset at y1, rms of 6 seeds
   * - committed sizes
     - 45 ns to 47 ns at tt
     - 2.00 mV
   * - 1. tail 2/0.13 um, pair 64/0.5 um
     - 4.6 ns to 4.9 ns (3.7 ns to 4.0 ns at tt, 3.0 ns at fast_hot)
     - 3.01 mV
   * - 2. tail 0.6/0.13 um, pair 64/0.5 um
     - 6.9 ns to 7.2 ns
     - 2.30 mV
   * - 3. tail 1/0.13 um, pair 40/0.8 um
     - 5.1 ns to 5.4 ns
     - 3.31 mV over four seeds, 2.24 mV for the committed sizes on the same
   * - 4. committed sizes and a diode-connected PMOS that lifts the tail
     - 38 ns to 40 ns
     - not run

Attempt 1 meets the time but not the offset. With the pair's own mismatch
switched off it read 1.42 mV against 0.81 mV for the committed sizes, so the
pair alone rose from about 1.8 mV to 2.7 mV. A short pair in moderate
inversion adds the kit's length spread, which does not shrink with area,
and its current-factor term. Attempt 4 shows that charging the tail is not
what takes the time.

The pair builds its gain before the latch takes over, and that gain is
gm/I times the common-mode rise of xp and xn, about 0.5 V. The 16/2 um pair
stays in weak inversion to about 1 uA a side, and its own drain puts some
15 fF on xp and xn, so the rise alone takes 7 ns or more. A 5 ns decision
with today's offset therefore needs a pair of higher W/L at the same area,
which the kit's length mismatch penalises (attempts 1 and 3), or a larger
summing capacitance. The committed StrongARM keeps its sizes, and the
finding stays open. signoff/glow_zoom.toml now bounds the wrong decisions
of comparator_decision at every corner, and a row on its decision time waits
for a latch that meets 5 ns.

3.8 Conversion at the default charge tolerance
----------------------------------------------
A copy of the conversion deck with chgtol 1e-14 and the same
`tran 1u 880u 0 50n` line, stopped at 200 us, ran through `signoff sim` on
the netlists of commit c7ec815 at two points, and the unchanged deck at
chgtol 1e-15 ran on those of commit 6372a46 (development runs of the
worktree). The table below gives the Newton iterations of the 200 us window,
without the short run that measures the trip delay.

.. list-table::
   :header-rows: 1

   * - Point
     - chgtol 1e-14, commit c7ec815
     - chgtol 1e-15, commit 6372a46
   * - tt, 27 C, 1.2 V
     - 71,513 (20,801 timepoints, 3,867 rejected)
     - 96,750 (30,239 timepoints, 6,626 rejected)
   * - slow_cold, -40 C, 1.14 V
     - 76,883 (21,597 timepoints, 4,187 rejected)
     - 99,847 (30,708 timepoints, 6,611 rejected)

The netlists of commit c7ec815 at chgtol 1e-15 took 99,548 iterations at
tt (30,954 timepoints, 6,832 rejected), so the tolerance alone saves 28 %
over the window and the new latch and guard cost 3 % at 1e-15.
Both windows at chgtol 1e-14 ran to their end, though the latch still takes
45 ns. The stop that the lower tolerance guards against came at 856.56 us
(section 7.15), so a 200 us window does not show that a whole conversion
runs at 1e-14, and the deck keeps 1e-15 until a whole conversion at every
point has.

3.9 Second round of fast-decision attempts
------------------------------------------
A second round looked for a sizing that decides within 5 ns at every corner
with the offset of the committed sizes. Each attempt below was a development
run of the worktree on the comparator alone with ideal phases, as in
section 3.7. The decision time is that of the three decisions after the
first, at +-0.2 mV and +-0.4 mV at y1 with y2 flat, at slow_cold (-40 C,
1.14 V). The offset is the rms of the flip point at y1 over the same six
seeds at tt and 30 C. Every attempt changes sizes only, so the device count
stays at the committed one. The committed sizes read 44.5 ns on the
second decision of the same bench, and 1.95 mV (section 3.5).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Decision, slow_cold
     - Offset at y1, rms of 6 seeds
     - Largest of 6 seeds
   * - 5. tail 0.3/0.5 um
     - 13.3 ns to 14.1 ns
     - 2.85 mV
     - 4.16 mV
   * - 6. tail 0.6/0.5 um
     - 10.3 ns to 11.2 ns
     - 3.32 mV
     - 4.94 mV
   * - 7. tail 1.2/0.5 um
     - 8.7 ns to 9.4 ns
     - not run
     -
   * - 8. tail 1/0.13 um
     - 7.2 ns to 7.9 ns
     - 5.68 mV
     - 9.20 mV
   * - 9. as 8, NMOS latch pair 8/0.5 um
     - 6.9 ns to 7.7 ns
     - not run
     -
   * - 10. as 9, PMOS latch pair 4/0.5 um
     - 6.0 ns to 6.8 ns
     - not run
     -
   * - 11. tail 1/0.13 um, both latch pairs 4/0.5 um
     - 4.8 ns to 5.6 ns
     - not run
     -
   * - 12. tail 1/0.13 um, input pair 32/1 um
     - 4.9 ns to 5.4 ns
     - 3.51 mV
     - 5.92 mV
   * - 13. tail 2/0.13 um, input pair 32/1 um
     - 4.4 ns to 4.8 ns
     - 4.04 mV
     - 6.97 mV

Attempts 5 to 11 keep the 16/2 um pair. Its offset grows with any rise of
the tail current, by 46 % for a tail of only eight times the W/L, so the
pair leaves weak inversion well below the current that a 5 ns decision
needs. Attempts 9 to 11 were not taken to the offset bench, since their
tail alone already fails it. At the same tail, a 32/1 um pair of the same
area is both faster and better matched than the 16/2 um pair (attempt 12
against 8), but it stays well above the committed offset, as the 64/0.5 um
and 40/0.8 um pairs of section 3.7 did.

Probes of the internal nodes in the same runs show where the time goes. The
table below gives the times after the firing edge of ph1db for the second
decision (-0.2 mV).

.. list-table::
   :header-rows: 1

   * - Event
     - Committed sizes
     - Attempt 8
   * - tail at 0.6 V
     - 7.7 ns
     - 0.6 ns
   * - xp at 0.3 V
     - 13.8 ns
     - 2.0 ns
   * - win or lose at 0.3 V
     - 31.4 ns
     - 3.2 ns
   * - outputs split and bs settled
     - 44.5 ns
     - 7.4 ns

With the starved tail every phase is slow, since the winning output also
rises only on the tail current. With a full tail, the step from 0.3 V at
the outputs to a settled bs still takes 4.2 ns of the 7.4 ns. Only shorter
latch devices (attempt 11) bring the whole decision near 5 ns, and their
mismatch, which was not measured, adds to the offset of attempt 8.

No sizing of this round meets 5 ns with the committed offset. Each attempt
that went to the offset bench raised the offset by 46 % or more, so none
went on to the model bench. The committed StrongARM keeps its sizes, and
the row on the decision time is not added.

The model bench at slow_cold with its 20 samples ran on the committed sizes
with the new output latch (commit 4a276bc). It read comparator_offset_steps
of at most 0.202, against 0.255 before the latch change, and error_c of at
most 0.710 C (sample 7). That leaves room for about 1.5 times the committed
offset at slow_cold. Scaled by its six seeds, attempt 5 would come to about
0.29 step there, at 13.3 ns to 14.1 ns, which makes it the candidate for the
next round. It has not run on the model bench or on comparator_decision. A pair of the same gm/I at ten times the
current needs about ten times the W/L of the 16/2 um pair, so a 5 ns
decision with today's offset will take either a larger pair with larger
summing units or a preamplifier ahead of the latch, each at a cost in area
or supply current that this round did not weigh.

3.10 Third round of fast-decision attempts
------------------------------------------
A third round looked for a decision within 5 ns at every corner with
comparator_offset_steps of the model bench at most 0.3 and error_c at most
0.8 C. The screens were development runs of the worktree on the comparator
alone with ideal phases, as in section 3.9, at slow_cold (-40 C, 1.14 V).
The decision times are those of the three decisions after the first, at
+-0.2 mV and +-0.4 mV at y1 with y2 flat. The offset is the rms of the flip
point at y1 over the six seeds of section 3.7 at tt and 30 C. A seed draws
the mismatch of every device in turn, so its flip point compares across
attempts only while the device count stays the same. Unless the table says
otherwise, the tail is 0.13 um long, the pair 0.5 um long, and the summing
units stay at 71 fF. Only attempts 21, 29 and 30 change the device count.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizes against the committed ones
     - Decision, slow_cold
     - Offset at y1, rms of 6 seeds
     - Largest of 6 seeds
   * - 14
     - tail 0.6 um, pair 64 um in 8 fingers
     - 4.5 ns to 4.9 ns
     - 3.02 mV
     - 5.14 mV
   * - 15
     - tail 1 um, pair 64 um in 8 fingers, PMOS cross pair 4/0.5 um,
       NMOS latch 2/0.5 um
     - 3.0 ns to 3.2 ns
     - 7.15 mV over three seeds
     - 9.63 mV
   * - 16
     - as 15, tail 0.6 um
     - 3.6 ns to 3.8 ns
     - 5.47 mV over three seeds
     - 7.83 mV
   * - 17
     - as 15, pair 128 um in 16 fingers
     - 3.8 ns to 3.9 ns
     - 7.97 mV over three seeds
     - 11.07 mV
   * - 18
     - as 14, PMOS cross pair in 4 fingers, NMOS latch in 2 fingers
     - 4.3 ns to 4.7 ns
     - 2.83 mV
     - 4.75 mV
   * - 19
     - as 18, tail 0.8 um
     - 4.0 ns to 4.2 ns
     - not run
     -
   * - 20
     - as 18, tail 0.45 um
     - 4.9 ns to 5.2 ns
     - not run
     -
   * - 21
     - as 18, four share switches in parallel on each pair of plates
     - 4.3 ns to 4.6 ns
     - 1.91 mV
     - 2.60 mV
   * - 22
     - as 18, NMOS latch 8/0.5 um in 4 fingers
     - 3.8 ns to 4.3 ns
     - 4.21 mV over five seeds
     - 7.17 mV
   * - 23
     - as 18, PMOS cross pair 12/0.5 um
     - 4.7 ns to 5.0 ns
     - not run
     -
   * - 24
     - as 18, second fire inverter 0.6/0.13 um on both sides
     - 4.3 ns to 4.6 ns
     - 2.89 mV
     - 4.90 mV
   * - 25
     - as 24, pair 64/0.25 um
     - 4.5 ns to 5.0 ns
     - not run
     -
   * - 26
     - as 24, PMOS cross pair 16/0.5 um
     - 4.9 ns to 5.2 ns
     - not run
     -
   * - 27
     - as 26, NMOS latch 8/0.5 um in 4 fingers
     - 4.2 ns to 4.7 ns
     - 5.48 mV over five seeds
     - 8.50 mV
   * - 28
     - as 18, summing units 9.7 x 9.7 um, about 142 fF
     - 4.3 ns to 4.6 ns
     - not run
     -
   * - 29
     - as 18, NMOS latch sources on a 2/0.13 um foot switch, closed by an
       inverter from fireb
     - 4.6 ns to 4.8 ns
     - 2.12 mV at fast_hot (attempt 18, 2.28 mV)
     - 3.18 mV
   * - 30
     - as 29, three inverters from fireb
     - 4.6 ns to 4.8 ns
     - 2.17 mV at fast_hot
     - 3.54 mV
   * - 31
     - as 18, NMOS latch 6/1.5 um in 2 fingers, tail 0.8 um
     - 5.0 ns to 5.4 ns
     - not run
     -
   * - 32
     - as 31, tail 0.6 um
     - 5.6 ns to 6.0 ns
     - not run
     -

The fingers alone took attempt 2 of section 3.7 from 6.9 ns to 7.2 ns
down to 4.5 ns to 4.9 ns, since the pair's single drain had put most of
the capacitance on xp and xn. Latch pairs of 2 um2 and 1 um2 (attempts 15
to 17) and an NMOS latch at 0.5 um length (attempts 22 and 27) are fast
but raise the offset well beyond the limit, and a larger pair (attempt 17)
raises it further, because its gate dilutes the share. Attempt 21 leaves
24 % of a step at y1 on the bottom plates 1 ns after ph1db instead of 57 %.
It adds 12 transistors and loads ph1 and ph1b, and its seeds draw other
values, so it was not taken further.

Attempt 18 went on to the project's benches, with the netlist of the
worktree at its sizes (development runs of the worktree). The table below
gives its figures beside those of the committed sizes. The committed
figures of the model bench come from the CI run of commit f8855bb, and
those of the decision bench from development runs.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Committed 0.3/4 um tail
     - Attempt 18
   * - comparator_decision, slow_cold
     - decision_ns, wrong_decisions
     - 45.1 ns, 0
     - 4.63 ns, 0
   * - comparator_decision, tt
     - decision_ns, wrong_decisions
     - 47.3 ns, 0
     - 3.84 ns, 0
   * - comparator_decision, fast_hot
     - decision_ns, wrong_decisions
     - 49.7 ns, 0
     - 3.17 ns, 0
   * - model, slow_cold, 20 samples
     - comparator_offset_steps, error_c
     - 0.202, 0.710 C
     - 0.208, 0.710 C (sample 7)
   * - model, tt, 20 samples
     - comparator_offset_steps, error_c
     - 0.194, 0.698 C
     - 0.216, 0.698 C (sample 12)
   * - model, fast_hot, 20 samples
     - comparator_offset_steps, error_c
     - 0.272, 0.592 C
     - 0.374, 0.616 C (sample 7)

Attempt 18 decides within 5 ns at every corner and holds the offset at
slow_cold and tt, but misses the 0.3 step at fast_hot. Its offset at y1
there spreads by 3.45 mV rms over the 20 samples, against 1.84 mV at
slow_cold and 2.35 mV at tt.
comparator_decision at slow_cold took 111,532 Newton iterations, against
113,710 for the committed sizes.

3.11 Where the offset of attempt 18 comes from
----------------------------------------------
The six seeds of section 3.10 ran on attempt 18 again with the kit's
mismatch switched off in some devices (mm_ok = 0), at tt and at fast_hot,
both at 30 C as in the model bench. Switching one device off may move the
draws of the others, so only the rms compares, and six seeds leave it
uncertain by about 30 %. The table below gives the rms of the flip point
at y1 (development runs of the worktree).

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - tt
     - fast_hot
   * - every device
     - 2.83 mV
     - 2.28 mV
   * - every device but the input pair
     - 1.49 mV
     - 3.83 mV
   * - every device but the input pair and the NMOS latch
     - 1.66 mV
     - 1.98 mV
   * - every device but the input pair and both latch pairs
     - 0.49 mV
     - 0.70 mV

At tt the input pair sets most of the offset and the PMOS cross pair most
of the rest. At fast_hot the latch devices alone come to 3.83 mV, and the
NMOS latch carries most of it. The short tail carries more current at
fast_hot, which would take the pair out of weak inversion, and the NMOS
latch turns on at a lower threshold there, so less gain precedes it. The
operating points that would confirm this were not probed.

A 20 mV step at y1 on the decision screen at slow_cold moved sp - sn by
5.75 mV, so the share passes only 0.29 of y1 to the gates. The pair's gate
and the rest of sp, roughly 280 fF, outweigh the 213 fF of the units. At
slow_cold 57 % of the step was still across the bottom plates 1 ns after
ph1db began to fall and 6 % after 2 ns, while xp reached 0.3 V after
1.5 ns. A faster share or larger summing units would lower the offset at
once, at the cost of the load on ph1 or on y1.

3.12 Larger summing units and a late NMOS latch
-----------------------------------------------
Attempt 28 keeps attempt 18 and doubles the summing units, which lowers
the share's dilution by the pair's gate. The model bench at fast_hot with
its 20 samples read comparator_offset_steps of at most 0.299 and error_c of
at most 0.616 C, against 0.374 for attempt 18 (development run of the
worktree). The units also load y1 twice as much in ph2, and ota1_ac read
f_cross 152.8 kHz at tt and 104.5 kHz at slow_cold, where the limit is
127 kHz. Attempt 28 would therefore need a faster OTA1, and it was not run
on comparator_decision or at the other corners.

Attempts 29 and 30 hold the NMOS latch off for one or three inverter delays
after fire, so that win and lose split on the pair's current first. They add
three and seven transistors, cost about 0.2 ns, and did not lower the offset
at fast_hot beyond what six seeds can tell. A larger NMOS latch (attempts 31
and 32) would lower its mismatch but put more gate on win and lose, and
already misses 5 ns at slow_cold.

No design of this round meets both limits at every corner, so the
committed StrongARM keeps its sizes and the row on the decision time waits.
Attempt 18 is the fastest that holds the offset at slow_cold and tt. Its
fast_hot offset points to the next steps, which are a gain ahead of the
NMOS latch that holds at fast_hot, or larger summing units together with an
OTA1 that drives them.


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

4.6 Charge of each cycle against its operating point
----------------------------------------------------
The sequence bench (benches/int1_sequence.sp) drives the whole analog path
from a fixed control sequence through 1 kOhm, starts from idle, and runs four
fine cycles of step A and four of step B at k = n - 1, n - 1, n + 1, n + 1.
It reads the differential charge on Cint1 across each ph2 in steps of
2 Cs dV_BE and compares it with X_op - k from an operating point at reltol
1e-6. Three readings late in ph2 give the transfer's time constant and the
charge still to come at its end. Each step's last three cycles are solved
for a gain part, a memory part from the cycle before and an offset part,
and only the offset moves X. The first cycle of step A comes straight from
idle, without the coarse step, and ve1 is still 3 mV to 4 mV low at its
sample at slow_cold, so it is printed and not judged.

The table below lists the bench at slow_cold, -40 C, 1.32 V and a 10 us
period, on commit 6372a46 and on the repair of section 4.7 (commit 0fdd275).

.. list-table::
   :header-rows: 1

   * - Figure
     - 6372a46
     - Repair
   * - Transfer time constant, cycles 3 to 8
     - 1.71 us to 1.94 us
     - 1.08 us to 1.59 us
   * - Charge still to come at the end of ph2
     - 0.060 to 0.086 step
     - 0.007 to 0.025 step
   * - Error of cycles 6 to 8
     - -0.054 to +0.101 step
     - -0.010 to +0.043 step
   * - Offset part, step B
     - +0.062 step
     - +0.030 step
   * - Error of the first cycle of step B
     - +0.349 step
     - +0.389 step
   * - ve1 at the end of that ph1
     - +0.747 mV
     - +0.713 mV
   * - linehi at the end of ph2, cycles 3 to 8
     - -0.04 mV to -0.13 mV
     - -0.04 mV to -0.12 mV

The OTA was the slow part. linehi ends every ph2 within 0.13 mV of ve5, so
the late charge through ve5r is a small share. ve1 is sampled by all k + 1
units, so 0.1 mV on it is about 0.06 step. The front end's recovery from
the start of the sequence and from the polarity swap (design review,
finding V3) is what remains in the first cycle of step B and in the cycles
after it.

4.7 OTA1 crossing below 4 time constants in ph2
-----------------------------------------------
ota1_ac read f_cross 82 kHz at slow_cold -40 C (1.94 us, 2.6 time constants
in ph2). Two changes, neither adding current, bring it to 139 kHz.

- Cl (216 fF a side) was refreshed from vcm in every ph2 and loaded y1 there
  in fine steps too. It now floats in fine steps, which alone gave 124 kHz.
- The input pair and the NMOS cascodes go from 4/15 um to 8/15 um. The pair
  sits in moderate inversion at 300 nA a side, and the wider pair gains gm
  at the same current. Widening the pair alone gave 140 kHz but dropped
  the gain at fast_hot to 50.0 dB, because its lower V_GS took drain
  headroom from it. Widening the cascodes with it gives the headroom back.

The table below lists ota1_ac (development runs of the worktree) before and
after.

.. list-table::
   :header-rows: 1

   * - Corner
     - f_cross before
     - f_cross after
     - Gain after
     - Phase margin after
   * - slow_cold, -40 C, 1.14 V
     - 82 kHz
     - 139.3 kHz
     - 70.6 dB
     - 84.0 deg
   * - slow_cold, -40 C, 1.32 V
     - 
     - 139.6 kHz
     - 70.9 dB
     - 84.2 deg
   * - tt, 27 C
     - 119 kHz
     - 203.1 kHz
     - 67.7 dB
     - 82.4 deg
   * - fast_hot, 85 C
     - 
     - 278.3 kHz
     - 62.6 dB
     - 80.7 deg

int1 draws 1.028 uA from vdda at tt in ota1_ac before and after. The layout
script follows both changes, and int1 stays clean in DRC and LVS
(126,000 um2).

4.8 Coarse trial from idle
--------------------------
The sequence bench with mode 1 runs one coarse trial at k = floor(X_op) + 1
straight after idle, on the repair of section 4.7 at tt and 1.32 V. At -40 C
(X_op = 21.4489, 0.051 step below the threshold) it kept 0, which is right,
with y1 at -3.77 mV at the strobe. At -40.8 C (X_op = 21.5608, 0.061 step
above it) it kept 0 as well, which is wrong, with y1 at -2.05 mV. Both
sides read y1 about 3 mV low, some 0.2 step. ve1 is still 3 mV to 4 mV low
in the first cycle after idle in the fine runs of section 4.6, so the lean
is the front end's recovery from idle more than the OTA. The conversion's
first trial (k = 16) lies far from any threshold, and whether its later
trials still carry this lean is not yet shown.

4.9 Coarse trial after the earlier trials
-----------------------------------------
The sequence bench with mode 1 now runs the coarse search from idle with
every bit right, up to the trial whose threshold lies nearest X_op, and
judges that trial's bit. At tt, -40 C and 1.32 V (X_op = 21.4489) this is
the fourth trial, k = 22 after 16, 24 and 20, as in the conversion. On
commit ab8cc41 it kept the bit, which is wrong and matches the conversion's
n = 22 there. y1 at the end of each coarse ph1 showed why. The offset
storage took about twice the previous trial's result (+167.7 mV after
+90.8 mV, -56.8 mV after -28.1 mV, +57.5 mV after +29.5 mV), because the
previous charge on Cint1 is pushed into Cl when its output plates are
shorted, while Cl still holds the previous y1 from its refresh in ph2. ph2
then had to bring y1 back by some 58 mV and kept about 4 % of it. The lean
from idle in section 4.8 was the start of the bench from its operating
point, which the later trials no longer see.

The fix wipes the trial in the ph1 precharge of every coarse cycle. The
summing nodes go to vcm, y1p meets y1n and Cl is refreshed from vcm, all
through the existing clear and refresh switches, before the offset storage
starts at late. The comparator holds its sample from ph2 and int2 is
bypassed, so nothing reads y1 then. It takes one NAND and two 3-input
NANDs in place of a NAND, a NOR and an inverter, six devices more, and int1
stays LVS-clean (126,280 um2).

The table below lists the bench with mode 1 at tt and 1.32 V (development
runs of the worktree). The -40.6 C point before the fix ran on the deck
before its ninth fine cycle was added, which leaves the coarse search
unchanged.

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 C, before
     - -40 C, wipe
     - -40.6 C, before
     - -40.6 C, wipe
   * - X_op minus the threshold of k = 22
     - -0.051
     - -0.051
     - +0.033
     - +0.033
   * - y1 at the strobe
     - +1.53 mV
     - -0.23 mV
     - +2.91 mV
     - +1.07 mV
   * - Bit kept
     - 1, wrong
     - 0, right
     - 1, right
     - 1, right
   * - y1 after the offset storage of k = 22
     - +57.5 mV
     - -0.26 mV
     - 
     - -0.35 mV
   * - Newton iterations
     - 29,078
     - 29,220
     - 29,073
     - 29,410

With the wipe, y1 still reads about 0.55 mV above the ideal at both points,
about 0.035 step, so the -40 C point keeps its bit with 0.23 mV at y1 to
spare. ve1 reads 0.15 mV low at the fourth trial. The comparator's own lean
and the guard ratio (design review, finding V2) are not separated from it
here.

4.10 Polarity swap one cycle ahead
----------------------------------
pol changed at the clk_ctl edge that starts step B, 2.2 us into that ph1 at
slow_cold, and the lines' swap left ve1 +0.71 mV off at its end (design
review, finding V3). The controller now sets pol at the edge that starts
step A's last cycle. That cycle only feeds the decision that is dropped,
and both integrators are cleared in step B's first ph1, so the swap costs
no charge, and ve1 has a whole cycle, about 12.8 us, to recover before step
B's first sample. No gate is added. up = bs XOR pol is not used at the edge
that ends step A, so every kept decision of step A still reads pol low;
the controller test now expects pol high from step A's last edge on, and
fails on the old timing. A retiming flip-flop in clkgen at the start of
step B's ph1 would have left about 4.9 us.

The sequence bench follows it. Cycle 5 stands for step A's last cycle,
with pol set at its clk_ctl edge, and step B runs cycles 6 to 9, so a run
has nine cycles in place of eight. The table below lists it at slow_cold,
-40 C, 1.32 V and 10 us (development runs of the worktree, before the wipe
of section 4.9, which acts only in coarse cycles).

.. list-table::
   :header-rows: 1

   * - Figure
     - Commit ab8cc41
     - pol one cycle ahead
   * - ve1 at the end of step B's first ph1
     - +0.713 mV
     - +0.009 mV
   * - Error of the first cycle of step B
     - +0.389 step
     - -0.003 step
   * - Offset part of that cycle
     - +0.421 step
     - +0.027 step
   * - Offset part, step B
     - +0.030 step
     - +0.027 step
   * - Newton iterations
     - 48,916, eight cycles
     - 53,848, nine cycles

4.11 Sequence bench over the corners and at 20 us
-------------------------------------------------
The run at a 20 us period had stopped at 10 us in the deck's first short run
with 'timestep too small'. The breakpoints at the timer trips repeat every
half period from time zero, so each repeat fell on a clk edge, and at 20 us
the two breakpoints lay one rounding step apart. The pattern now repeats
0.5 ns after each edge.

The table below lists the sequence bench with mode 0 on commit e35d04e
(development runs of the worktree). Step B's offset part is solved from
cycles 7 to 9, and the charge still to come is that of cycles 7 to 9.

.. list-table::
   :header-rows: 1

   * - Corner, temperature, supply, period
     - X_op
     - Offset, step A
     - Offset, step B
     - Offset, first cycle of B
     - ve1 at the end of B's first ph1
     - Charge still to come
     - Newton iterations
   * - slow_cold, -40 C, 1.32 V, 10 us
     - 21.498
     - -0.075
     - +0.026
     - +0.027
     - +0.009 mV
     - -0.026 to +0.012
     - 52,030
   * - slow_cold, -40 C, 1.32 V, 20 us
     - 21.498
     - -0.005
     - -0.006
     - -0.002
     - +0.004 mV
     - under 0.001
     - 56,648
   * - tt, 27 C, 1.32 V, 10 us
     - 14.189
     - -0.017
     - -0.008
     - -0.016
     - -0.046 mV
     - under 0.0013
     - 50,221
   * - tt, 27 C, 1.32 V, 20 us
     - 14.189
     - -0.001
     - -0.006
     - -0.006
     - -0.006 mV
     - under 0.0001
     - 54,544
   * - slow_cold, -40 C, 1.14 V, 10 us
     - 21.500
     - -0.265
     - +0.037
     - +0.042
     - +0.012 mV
     - -0.051 to -0.005
     - 51,071
   * - fast_hot, 85 C, 1.32 V, 10 us
     - 10.098
     - -0.001
     - -0.009
     - -0.020
     - -0.076 mV
     - under 0.0005
     - 50,702

ve1 ends step B's first ph1 within 0.08 mV of its operating point at every
point, against 0.1 mV.
At slow_cold the 20 us period takes the offset parts from -0.075 and +0.026
step to -0.005 and -0.006, and the charge still to come to under 0.001
step, while the transfer's time constant stays between 1.1 us and 1.8 us.
linehi ends step B's ph2 within 0.04 mV of ve5 at 10 us and within 0.013 mV
at 20 us, a small share at either period. What is left at 10 us is OTA1's
settling in ph2, about four time constants in 4.9 us, and not the run
window after the precharge timer. int2 does not enter these figures, since
the bench reads Cint1's charge under a fixed control sequence, and int2 and
the comparator only load y1.

Step A's offset part is the start of the bench from its operating point.
At slow_cold ve1 still reads -1.21 mV and -0.41 mV at the ends of cycles 2
and 3 (-0.19 mV and -0.05 mV at 20 us), and it recovers over about three
cycles, where the conversion runs five coarse cycles before step A. At
1.14 V the same start leaves -0.265 step, and step B's last two cycles
still had 0.047 and 0.051 step to come.

No row bounds the bench's offset parts yet. Step B reads +0.026 and +0.037
step at slow_cold, against the 0.01 step to 0.02 step such a row would
hold, and step A needs the coarse search ahead of it to read the
conversion's case. The coarse trial has its row, coarse_bit_error at tt
and 1.32 V at -40 C and -40.6 C, on a second bench entry of the same deck
with mode 1.

4.12 Lean of the coarse decision after the third front-end unit
---------------------------------------------------------------
With three npn13G2 units a branch, X_op at tt and 1.32 V is 20.453 at
-37.7 C and 20.535 at -38.3 C, beside the fifth trial's threshold (k = 21,
threshold 20.5). The sequence bench with mode 1 kept the bit at both points,
which is wrong at -37.7 C. y1 at the strobe read 0.88 mV and 0.82 mV above
X_op minus the threshold times the step at y1 (16.52 mV), a lean of about
0.05 step toward keeping the trial.

The bench now splits y1 at the strobe of the judged trial into the offset
stored on Cint1, the charge of ph2 against X_op minus the threshold, the
charge still to come at the strobe (from three readings late in ph2, as in
the fine cycles), and a reference share from ve1 and linehi where the
bottom plates let go, against their operating point. At -37.7 C the stored
offset was 0.058 mV at y1 and the summing nodes sat 0.031 mV apart at the
strobe, so nearly all of the lean was charge. The same point at a 20 us
period read a charge error of +0.001 step and kept 0, which is right, so
the lean is charge that has not arrived by the strobe at 10 us.

The transfer's time constant in coarse ph2 was 1.34 us. Cl was refreshed
from vcm in coarse ph2, so its 216 fF loaded y1 there, as it had in fine
steps before section 4.7. Since the wipe of section 4.9 refreshes Cl before
every offset storage, the ph2 refresh is no longer needed. Cl now floats in
every ph2, and the refresh gate loses its ph2 input (a 3-input NAND becomes
a NAND, two devices fewer). The layout script follows it, and int1 matches
in LVS.

The table below lists the sequence bench with mode 1 at tt and 1.32 V
(development runs of the worktree). The column before the change ran on
commit 079353a with the bench's new shares, and the 20 us column on the same
commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - -37.7 C, before
     - -37.7 C, 20 us, before
     - -37.7 C, Cl floating
     - -38.3 C, before
     - -38.3 C, Cl floating
   * - X_op minus the threshold of k = 21
     - -0.047
     - -0.047
     - -0.047
     - +0.035
     - +0.035
   * - y1 at the strobe
     - +0.098 mV
     - -0.763 mV
     - -0.122 mV
     - +1.396 mV
     - +1.207 mV
   * - Bit kept
     - 1, wrong
     - 0, right
     - 0, right
     - 1, right
     - 1, right
   * - Lean at y1
     - +0.053 step
     - +0.001 step
     - +0.040 step
     - +0.050 step
     - +0.038 step
   * - Charge error of ph2
     - +0.050 step
     - +0.001 step
     - +0.038 step
     - 
     - +0.036 step
   * - Time constant late in ph2
     - 1.34 us
     - 1.23 us
     - 0.93 us
     - 
     - 0.91 us
   * - Charge still to come, three-reading estimate
     - -0.020 step
     - -0.0003 step
     - -0.006 step
     - 
     - -0.005 step
   * - Reference share
     - 
     - 
     - +0.006 step
     - 
     - +0.005 step
   * - Newton iterations
     - 34,843
     - 37,424
     - 34,787
     - 34,947
     - 34,720

Floating Cl brings the bit right at both points, but the lean is still
about 0.04 step against the 0.02 step aimed at. The summing nodes end ph2
within 0.008 mV of each other and the reference share is +0.006 step, so
about 0.03 step of the charge error is not yet placed. The three-reading
estimate of the charge still to come accounts for only 0.006 step of it,
so it comes from a component slower than the OTA's 0.9 us. ve1 and linehi
both end ph1 about 0.17 mV low and ph2 about 0.26 mV high, which cancels
in dV_BE but shows the front end still moving through each coarse cycle.

Fine steps do not refresh Cl, so the change leaves them alone. The table
below lists the sequence bench with mode 0 at 1.32 V and 10 us on commit
079353a and on the change (development runs of the worktree).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold, -40 C, 079353a
     - slow_cold, -40 C, Cl floating
     - tt, 27 C, 079353a
     - tt, 27 C, Cl floating
   * - X_op
     - 20.819
     - 20.819
     - 13.510
     - 13.510
   * - Offset, step A
     - -0.1927
     - -0.1927
     - -0.0225
     - -0.0229
   * - Offset, step B
     - +0.0453
     - +0.0454
     - -0.0004
     - -0.0004
   * - Offset, first cycle of B
     - +0.0496
     - +0.0496
     - -0.0097
     - -0.0097
   * - ve1 at the end of B's first ph1
     - +0.035 mV
     - +0.035 mV
     - -0.040 mV
     - -0.040 mV
   * - Newton iterations
     - 53,557
     - 53,593
     - 51,857
     - 51,648

At slow_cold both columns read worse than section 4.11 (-0.075 and +0.026
step there, at X_op = 21.498). That change came with the front end's third
unit and is not studied here.

4.13 Slow transfer of the k = n + 1 cycles at slow_cold
-------------------------------------------------------
The sequence bench at slow_cold, -40 C, 1.14 V and 10 us reads step B's
offset part at +0.0365 step on commit ad0c83d. Its k = n + 1 cycles have
0.037 step to 0.041 step still to come at the end of ph2, with a
three-reading time constant of 1.21 us. The k = n - 1 cycles have 0.001
step to 0.004 step to come, with 0.80 us to 0.86 us (design review, finding
S1). A development copy of the bench also saved the bottom plates of Cs,
of every group and of the guards, the summing nodes, ve5r and linehi, and
split each cycle's charge in two. The reference part is the charge that
the bottom plates have moved by the end of ph2, less X_op - k. The loop
part is the charge still held on the summing nodes, 33.5 units times their
difference, which OTA1 has yet to transfer, and the two add up to the
cycle's error. The input after 2.5 us is the share of the reference charge
that the bottom plates move in the second half of ph2. Charges are in steps
and carry the sign of the cycle's own charge, whose ideal is +0.82 step at
k = n - 1 and -1.18 step at k = n + 1.

The table below splits step B's cycles of that run (development run of the
worktree on commit ad0c83d, slow_cold, -40 C, 1.14 V, 10 us).

.. list-table::
   :header-rows: 1

   * - Cycle, k
     - Error
     - Reference part
     - Loop part
     - Input after 2.5 us
     - ve1 at the end of ph2
   * - 6, n - 1
     - +0.0215
     - +0.0193
     - +0.0022
     - +0.0062
     - -47.6 uV
   * - 7, n - 1
     - +0.0121
     - +0.0149
     - -0.0028
     - +0.0040
     - -36.7 uV
   * - 8, n + 1
     - +0.0587
     - +0.0267
     - +0.0319
     - -0.0461
     - +34.3 uV
   * - 9, n + 1
     - +0.0724
     - +0.0348
     - +0.0376
     - -0.0502
     - +43.3 uV

The candidates were separated on the same run, except the comparator's C1,
which needed a run of its own. The table below gives each one's figure.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Figure
     - Verdict
   * - OTA1's feedback factor against the units on the summing node
     - Every unit's top plate joins the summing node in every ph2 whatever
       k (section 4.3). The summing nodes' charge over the rate of transfer
       reads 0.74 us to 0.80 us in cycles 6 and 7 and 0.80 us to 0.81 us in
       cycles 8 and 9, from 1 us to 2 us into ph2.
     - The loop is the same for both k. The count leaves out the pair's
       gate, hence the values below the 1.15 us of ota1_ac.
   * - V_BE alone (Cs bottom plates)
     - Within 10 mV of their end 50 ns into ph2. After 2.5 us they bring
       +0.0012 step in cycle 6 and -0.0023 step in cycle 8.
     - Ruled out.
   * - k dV_BE alone (group bottom plates) through ve1
     - After 2.5 us, -0.035 step in cycle 8 and +0.011 step in cycle 6.
       ve1 reads -320 uV in cycle 6 and +318 uV in cycle 8 at 1 us into
       ph2, and recovers with about 2.2 us late in ph2.
     - The cause, with the kick below.
   * - k dV_BE alone through linehi, and the run window
     - After 2.5 us, -0.011 step in cycle 8 and -0.005 step in cycle 6. The
       run switch at the ph2 timer trip, about 2.2 us into ph2, moves
       linehi and ve5 by 13 uV to 30 uV.
     - A small share.
   * - OTA1's slewing and output swing
     - The summing nodes lie within 11 mV of each other from 50 ns into
       ph2 on, y1 moves at most 0.36 V/us after that, and it stays within
       -59 mV and +19 mV in cycles 2 to 9.
     - Ruled out.
   * - Comparator's C1 parked in ph2
     - Loop part of cycles 8 and 9 +0.011 and +0.014 step, step B's offset
       part +0.0256 step.
     - C1's load on y1 holds two thirds of the loop part, but the k
       dependence stays, with three-reading time constants of 1.02 us
       and 1.04 us against 0.34 us and 0.47 us.

Two effects add in the k = n + 1 cycles and oppose each other in the
k = n - 1 cycles. First, each phase start moves Cs by V_BE within 50 ns,
while the units on linehi's side take their k dV_BE from the replica ve5r.
linehi falls 27 mV to 30 mV, to about ve1, and comes back within 1 mV of
its end only about 500 ns into ph2. The bottom plates therefore stand 6.4
to 6.6 steps toward V_BE 50 ns into ph2 in every cycle of step B, and OTA1
unwinds this kick downward through the rest of the phase. Second, ve1
gives or takes the net charge Cs dV_BE (X - k) at every phase start, is
pulled down in the k = n - 1 cycles and pushed up in the k = n + 1 cycles,
and recovers through the npn13G2's small-signal resistance on 2.4 pF and
the array. It reaches the summing nodes with a weight of 2k - 29.5 units,
10.5 at k = 20 and 14.5 at k = 22. In the k = n + 1 cycles its recovery
runs the same way as the kick's unwinding, and the three readings see
1.21 us. In the k = n - 1 cycles it runs the other way, and they see
0.80 us. The offset part is what both leave at the end of ph2, the
reference part from ve1 and linehi off their operating point and the loop
part from OTA1 chasing ve1.

4.14 Trials on ve1's recovery
-----------------------------
The trials below ran on development copies of the netlists and are not
committed. A smaller ve1 decoupling lets ve1 recover
sooner from its net charge, at the price of a deeper dip at the phase
start, and wider group, rail and line switches bring k dV_BE in closer
behind V_BE, which makes the dip shallower again.

The table below lists the trials at slow_cold, -40 C, 1.14 V and 10 us
(development runs of the worktree on commit ad0c83d). The reference and
loop parts are those of cycles 8 and 9.

.. list-table::
   :header-rows: 1

   * - Figure
     - Committed
     - ve1 at 0.6 pF
     - 0.6 pF, wider switches
     - ve1 without decoupling
     - C1 parked
   * - Offset, step B
     - +0.0365
     - +0.0191
     - +0.0121
     - +0.0052
     - +0.0256
   * - Offset, first cycle of B
     - +0.0403
     - +0.0272
     - +0.0198
     - +0.0133
     - +0.0263
   * - Offset, step A
     - -0.202
     - -0.163
     - -0.168
     - -0.155
     - -0.217
   * - Reference part, k = n + 1
     - +0.027, +0.035
     - +0.004, +0.001
     - +0.002, -0.001
     - -0.011, -0.014
     - +0.025, +0.033
   * - Loop part, k = n + 1
     - +0.032, +0.038
     - +0.034, +0.040
     - +0.028, +0.033
     - +0.032, +0.038
     - +0.011, +0.014
   * - Lowest ve1 in cycles 6 to 9
     - -11.7 mV
     - -36.4 mV
     - -26.6 mV
     - -229 mV
     - -11.7 mV
   * - Newton iterations
     - 53,497
     - 53,506
     - 53,366
     - 53,534
     - 53,707

Without its decoupling ve1 dips 229 mV at slow_cold and 138 mV at tt, near
the dip that once stopped the transient in the npn (section 4.5), and the
small offset there comes from a negative reference part cancelling the loop
part, so it is not a mend. It read +0.0103 step at 1.32 V and -0.0044 step
at tt. The 0.6 pF trial alone read +0.0259 step at 1.32 V.

The wider switches are 0.6 um, 1.2 um and 2.4 um for the 4, 8 and 16 unit
groups (0.3 um before) and 3 um for the rails and the polarity lines (1 um
before), with ve1's decoupling at 20 x 20 um. The device count is
unchanged and cap_cmim loses 1,200 um2. The change adds no static current
path, and the bench does not print the supply current, so its dynamic share
was not measured. The
table below compares it with the committed netlists at the three points
(development runs of the worktree on commit ad0c83d).

.. list-table::
   :header-rows: 1

   * - Point
     - Netlists
     - X_op
     - Offset, step A
     - Offset, step B
     - Offset, first cycle of B
     - Charge still to come, cycles 6 to 9
     - Lowest ve1, cycles 6 to 9
     - Newton iterations
   * - slow_cold, -40 C, 1.14 V
     - committed
     - 20.8205
     - -0.202
     - +0.0365
     - +0.0403
     - -0.041 to -0.001
     - -11.7 mV
     - 53,497
   * - slow_cold, -40 C, 1.14 V
     - trial
     - 20.8193
     - -0.168
     - +0.0121
     - +0.0198
     - -0.037 to 0.000
     - -26.6 mV
     - 53,366
   * - slow_cold, -40 C, 1.32 V
     - committed
     - 20.8188
     - -0.193
     - +0.0454
     - +0.0496
     - -0.046 to -0.004
     - -11.7 mV
     - 53,593
   * - slow_cold, -40 C, 1.32 V
     - trial
     - 20.8177
     - -0.164
     - +0.0142
     - +0.0223
     - -0.038 to +0.005
     - -27.7 mV
     - 53,040
   * - tt, 27 C, 1.2 V
     - committed
     - 13.5096
     - -0.0212
     - -0.0012
     - -0.0123
     - -0.0017 to +0.0007
     - -9.5 mV
     - 51,610
   * - tt, 27 C, 1.2 V
     - trial
     - 13.5090
     - -0.0098
     - -0.0019
     - -0.0123
     - -0.0015 to +0.0010
     - -19.7 mV
     - 51,447

The trial takes step B's offset part at slow_cold from +0.037 and +0.045
step to +0.012 and +0.014 step, and leaves tt where it was. It does not
mend the slow transfer itself. The k = n + 1 cycles still have 0.034 step
to 0.038 step to come, and their loop part of about 0.03 step is unchanged,
so the offset part now rests on OTA1's chase of ve1 and on the kick. The
trial also moves X_op by -0.0006 to -0.0012 at the operating point, which
was not traced, and ve1 dips twice as deep as before.

A mend of the loop part needs OTA1 faster in ph2 or the kick gone. Parking
C1 showed the first, but C1 is sized for the comparator's offset (section
9.4). With C1 parked on top of the trial, as a diagnosis at slow_cold,
-40 C and 1.14 V, step B's offset part read +0.0031 step and its first
cycle +0.0085 step, and the three readings saw 0.94 us to 0.97 us in both
kinds of cycle, with 0.011 step still to come at k = n + 1 (53,663 Newton
iterations). Joining the top plates to the summing nodes only once linehi has
recovered, some 0.5 us into ph2, or a stronger replica, would take the kick
away. Neither was tried. No conversion, coarse trial, extracted int1 or
fast_hot point ran on the trial, and the row sequence_offset stays
pending.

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
NOR outputs set int1's top plates through one gate pair (in int1 then, and
in clkgen since section 5.5), and the delayed phases, four inverters after
the NOR outputs, drive the bottom plates. int1's own phase decode went with it: the polarity swap exchanges
the reference lines instead of the phases, and a side's unselected units
park on its ph1 line. The whole circuit went from 551 MOS devices to 453,
and to 447 with the later changes of sections 7.7 and 7.12, and the time
per Newton iteration from 6.4 ms to about 3.3 ms. A 60 us window (tt, reltol 1e-4) still spends about 150 time points
at each clock edge, in the cascade of the phase generator, and 65 to 105 at
each timer crossing, about 550 accepted time points a cycle in all. Six
inverters a side in place of four cost 5 % more Newton iterations.

5.5 Switch decode in the clock generator
----------------------------------------
The drawn int1 is to hold only the OTA, the CMFB, the array, the switches
and the bias (design review, finding L1). Its switch decode, minimum
inverters and gates that drove up to 230 fF of extracted wire per line,
moved into clkgen, which stays a schematic, so that the drawn block holds
only analog devices and each line is driven by a gate sized for it. int1
now takes cds, clr, idle,
tvcm, tsum, rf and every complement (polb, chopb, guardb, kbb0 to kbb4,
cdsb, clrn, idleb, rfb) as ports, and no longer takes vddd, ph1e, ph2e,
late, coarse or rst1. The logic and its edge order are those of the old
decode, with the top plates two gate delays after ph1e and ph2e and two
ahead of the delayed phases. Three gates went. Both the wipe and idle imply
coarse, so rf is the old rfp, and the NAND on coarse with the inverter after
it gave way to one inverter for rfb. crs is one NOR of coarsei and rst1 in
place of an inverter, a NAND and an inverter. The decode has 66 MOS devices
against the 74 it had in int1. Each complement is taken from its
true line, or the reverse, so the two edges reach a transmission gate one
gate delay apart. kbb1 followed kb1 by 90 ps and chopb followed chop by
90 ps at slow_cold, -40 C, 1.14 V, and by 70 ps and 60 ps at tt (same runs
as the sequence table below, read to 10 ps).

Each last stage is sized for the switch gates that its line drives in int1,
the wire across the drawn block and the run between the blocks, as in the
table below. The drivers were sized for 40 fF of wire (60 fF for pol, polb
and the kb lines) before the block was redrawn. The table gives the wire
that the extraction of the drawn int1 then read (section 10), the sum of
each line's extracted capacitors. It came to 17 fF to 55 fF, at most 15 fF
above the estimates and well below them on pol, polb and the kb lines, so
no driver changed. The
switch gates add 1.43 fF per um of NMOS and 1.03 fF per um of PMOS, read
from a development deck that steps a 10 um gate through vddd with its
channel at 0.4 V (tt, 27 C, 1.2 V), so the wire sets most of each load. The
schematic int1 carries none of that inner wire, so the runs below see
lighter lines than the drawn block will. tvcm and tsum set the edge order,
and pol and chop with their complements switch the wide gates in the
reference and signal paths, so these get sg13g2_inv_4. The kb and guard
lines change in ph1, when a group's bottom plate is parked on the line its
rail takes, so they need no fast edge. The kb lines carry the most load and
get sg13g2_inv_4, and their complements and both guard lines
sg13g2_inv_2. clr comes straight from the kit's only three-input NAND,
whose fall through the three-high stack is the slowest edge of the decode.
It ends a clear and was not measured here.

.. list-table::
   :header-rows: 1

   * - Line
     - Driver
     - Switch gate width in int1
     - Wire in int1
     - Load in int1
     - Run between blocks
   * - tvcm
     - sg13g2_inv_4
     - 2.0 um
     - 21 fF
     - 24 fF
     - 10 fF
   * - tsum
     - sg13g2_inv_4
     - 2.0 um
     - 17 fF
     - 20 fF
     - 10 fF
   * - cds
     - sg13g2_inv_2
     - 2.9 um
     - 55 fF
     - 58 fF
     - 10 fF
   * - cdsb
     - sg13g2_nand2_2
     - 2.8 um
     - 49 fF
     - 52 fF
     - 10 fF
   * - clr
     - sg13g2_nand3_1
     - 1.5 um
     - 40 fF
     - 42 fF
     - 10 fF
   * - clrn
     - sg13g2_inv_2
     - 3.0 um
     - 49 fF
     - 52 fF
     - 10 fF
   * - idle
     - sg13g2_inv_2
     - 0.9 um
     - 50 fF
     - 51 fF
     - 10 fF
   * - idleb
     - sg13g2_nand2_2
     - 1.8 um
     - 38 fF
     - 40 fF
     - 10 fF
   * - rf
     - sg13g2_nand2_2
     - 0.6 um
     - 30 fF
     - 31 fF
     - 10 fF
   * - rfb
     - sg13g2_inv_2
     - 1.2 um
     - 31 fF
     - 32 fF
     - 10 fF
   * - pol
     - sg13g2_inv_4
     - 7.2 um
     - 19 fF
     - 27 fF
     - 20 fF
   * - polb
     - sg13g2_inv_4
     - 7.2 um
     - 24 fF
     - 32 fF
     - 10 fF
   * - chop
     - sg13g2_inv_4
     - 6.0 um
     - 21 fF
     - 28 fF
     - 20 fF
   * - chopb
     - sg13g2_inv_4
     - 6.0 um
     - 23 fF
     - 30 fF
     - 10 fF
   * - guard
     - sg13g2_inv_2
     - 1.8 um
     - 37 fF
     - 39 fF
     - 20 fF
   * - guardb
     - sg13g2_inv_2
     - 1.2 um
     - 26 fF
     - 27 fF
     - 10 fF
   * - kb0 to kb4
     - sg13g2_inv_4
     - 1.8 um
     - 60 fF
     - 62 fF
     - 20 fF
   * - kbb0 to kbb4
     - sg13g2_inv_2
     - 1.2 um
     - 60 fF
     - 61 fF
     - 10 fF

The estimated wire loads of the top level hold only runs between blocks,
so ph1e, ph2e, late, coarse and rst1 lost theirs and each new line has
10 fF. The channel-routed layout of int1 lost its two decode rows and takes
the new ports, and the LVS check of int1's configuration passes on it
(development run of the worktree, 106,140 um2). Its DRC was not rerun.

The sequence bench reads the same figures as before within 0.001 step of
offset and 0.03 % of gain, as the table below shows. Each column is one run
of int1_sequence at a 10 us period, slow_cold at -40 C and 1.14 V or tt at
27 C and 1.2 V. "Before" is the bench on commit eb30e22, and "now" is a
development copy of the worktree's bench that only saves more nodes and
measures the edges after the transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold, before
     - slow_cold, now
     - tt, before
     - tt, now
   * - X_op
     - 20.8205
     - 20.8205
     - 13.5096
     - 13.5096
   * - gain error, step A (%)
     - -17.3178
     - -17.3012
     - -1.4568
     - -1.4359
   * - gain error, step B (%)
     - -2.2980
     - -2.3029
     - -0.1992
     - -0.2019
   * - memory, step A (%)
     - -5.7777
     - -5.7743
     - -0.6961
     - -0.6925
   * - memory, step B (%)
     - -0.6837
     - -0.6858
     - -0.3205
     - -0.3227
   * - offset, step A (step)
     - -0.2016
     - -0.2010
     - -0.0212
     - -0.0209
   * - offset, step B (step)
     - 0.0365
     - 0.0368
     - -0.0012
     - -0.0012
   * - offset, first cycle of B (step)
     - 0.0403
     - 0.0413
     - -0.0123
     - -0.0122
   * - Newton iterations of the sequence
     - 53,497
     - 56,008
     - 51,610
     - 54,360
   * - Time points of the sequence
     - 16,592
     - 17,454
     - 16,357
     - 17,252

At slow_cold, -40 C and 1.14 V the top plates open well before a bottom
plate moves. Taking the top-plate gate at half of vddd as the moment it
opens, the edges of cycles 2 to 8 fall as the table below gives, least
over the cycles. The bottom plate is taken to move when Cs's bottom plate
or railp has left its value by 50 mV. At the end of ph2, ph2d starts to
fall (0.9 vddd) 463 ps after tsum crosses half of vddd. The previous
netlist let the bottom plates go 47 ps to 93 ps before the top plates there
(design review, T6), by a criterion that was not rerun here, so that
finding stays open.

.. list-table::
   :header-rows: 1

   * - Edge, after the top-plate gate at half
     - End of ph1 (tvcm)
     - End of ph2 (tsum)
   * - Own delayed phase starts to fall (0.9 vddd)
     - 642 ps
     - 463 ps
   * - Own delayed phase at half
     - 746 ps
     - 540 ps
   * - Other delayed phase starts to rise (0.1 vddd)
     - 1,544 ps
     - 1,393 ps
   * - Bottom plate has moved 50 mV
     - 1,671 ps
     - 1,574 ps

The other benches that wire int1 or clkgen directly were run once at tt,
27 C and 1.2 V, with the figures in the table below. ota1_ac holds the
decoded lines at the levels the old decode gave in a fine ph2 with kb = 14,
and reads the same figures as the bench on commit eb30e22.
comparator_decision was not rerun on commit eb30e22, so its earlier figures
come from section 3.5.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Now
     - Before
   * - ota1_ac
     - DC gain
     - 67.74 dB
     - 67.74 dB
   * - ota1_ac
     - Phase margin
     - 82.60 deg
     - 82.60 deg
   * - ota1_ac
     - Loop crossing
     - 203.1 kHz
     - 203.1 kHz
   * - ota1_ac
     - int1 supply current
     - 1.028 uA
     - 1.028 uA
   * - comparator_decision
     - Wrong decisions
     - 0 of 8
     - 0 of 8 (commit c7ec815, section 3.5)
   * - comparator_decision
     - Decision time, worst
     - 47.26 ns
     - 47.3 ns (commit c7ec815, section 3.5)

One whole conversion ran at tt, 27 C and 1.2 V (conversion bench at a
10 us period, development run of the worktree on commit cfcf84c), with the
figures in the table below against the CI run of commit 55545f4.

.. list-table::
   :header-rows: 1

   * - Figure
     - Now
     - CI run of commit 55545f4
   * - n (X_op)
     - 14 (13.5096)
     - 14 (13.510)
   * - X
     - 13.5034
     - 13.5034
   * - x_error
     - -0.0062
     - -0.0062
   * - Supply current
     - 3.224 uA
     - 3.212 uA
   * - Newton iterations
     - 289,521
     - 267,345
   * - Time points (rejected)
     - 72,687 (17,086)
     - not recorded
   * - CPU
     - 1,653 s, two runs at once
     - 1,675 s to 1,861 s a point over 13 points, eight runs at once

X and x_error are those of the CI run to four places, and the supply
current is 0.012 uA higher. The conversion took 8.3 % more Newton
iterations, still inside the 300,000 of conversion_cost, although the
circuit has eight MOS devices fewer. The sequence bench at tt shows the
same rise (51,610 to 54,360 iterations, 16,357 to 17,252 time points), and
three development copies of it at tt looked for the cause. sg13g2_inv_2 in
place of every sg13g2_inv_4 read 53,593, the old wire loads on ph1e, ph2e,
late, coarse and rst1 put back read 54,132, and the old rf path read
54,394. The stronger drivers thus explain about a third of the rise, and
the rest was not traced. The old decode used minimum gates (0.3 um and
0.6 um), so its edges were slower than those of any kit cell.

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

7.13 Cause of the stops
-----------------------
The stops of section 7.9 were traced with a build of the same ngspice 45
source that prints each Newton iterate, each limited junction and each
non-finite entry of the right-hand side (a development tool, used for no
result). It was run on the slow_cold deck at 85 C and 1.14 V that stopped at
6.04 us, and it stopped at the same point. The last step before the stop was
4.9 ns, set by the truncation error of the ph1 timer's ramp, and in that
step the long inverter's output crossed the kit inverter's threshold, so
doneb1, clk_ctl, late, runb, run and pre all had to switch within the step.
Over a step of some nanoseconds these gate nodes of a few femtofarads act as
algebraic nodes, and the Newton iterates of the chain swung to -9 V and to
+147 V on the inner node of the a22oi cell, because the kit's compiled PSP
model limits no terminal voltage. A few iterations later a PSP evaluation
returned a non-finite current on vddd, the whole solution became NaN, and
each retry at a smaller step started from that NaN solution, so the step was
cut twelve times to 6e-20 s. With `set ngdebug` the stock binary reports the
NaN on every node at that stop. The npn13G2 that ngspice names is only the
last device that reported non-convergence, and the stops moved with any
change because any change moved the step that met the trip.

The charge tolerance chgtol (1e-14 C by default) bounds the truncation error
of every node whose charge is below it, which is every gate node. At
1e-15 C the step shrinks while tb1 and tb2 rise and the chain switches over
steps of tens of picoseconds. Copying tb1 and tb2 onto 1 pF through a
bench-only source, so that only the timer outputs limit the step, was
cheaper but not enough. The option sets below were compared on the first
200 us of the 12 corner points (decks of the committed netlists with the
schematic int1, each with a `stop` at 200 us and the same tran line).

.. list-table::
   :header-rows: 1

   * - Options added to reltol 1e-4, trtol 7
     - Points stopped before 200 us
     - Newton iterations per point to 200 us
   * - 10 aF shunt, abstol 1e-11
     - 7 of 12
     - 63,345 to 71,865 where it ran through
   * - abstol 1e-11, no shunt
     - 4 of 12
     - 63,029 to 84,699
   * - 10 aF shunt, tb1 and tb2 copied onto 1 pF
     - 1 of 12 (slow_cold, 85 C, 1.14 V, at the ph1 trip)
     - 65,186 to 76,285
   * - 10 aF shunt, eight timer and control nodes copied onto 1 pF
     - 0 of the 5 that finished
     - 82,787 to 89,817
   * - 10 aF shunt, chgtol 1e-15
     - 0 of 12
     - 84,640 to 91,878
   * - 10 aF shunt, chgtol 1e-15, steps up to 100 ns
     - 1 of 4
     - 89,367 to 94,787
   * - 10 aF shunt, chgtol 1e-15, steps up to 200 ns
     - 2 of 2
     - not compared

The deck now runs with the 10 aF shunt, chgtol 1e-15 and steps of at most
50 ns. This costs about a quarter more Newton iterations than the committed
options, so the goal of 300,000 a conversion moves further away. A run of
the 13 points with these options on the extracted int1 (14 runs side by
side on 8 cores) met the bench's limit of 60 minutes after about 30 CPU
minutes at each point, with no stop, so glow_zoom.toml keeps the schematic
int1 and the bench's limit is now 150 minutes.

7.14 Conversions at every point
-------------------------------
In the CI run of commit dac5f97, with the options of section 7.13, 12 of the
13 points ran to the end and one stopped: tt at -40 C and 1.14 V, with
'timestep too small' at 856.5 us, in the last fine step. A CI run of the
same netlists on commit 6dfe911, stopped by hand, had stopped at the same
time point. Its cause was not traced, and it is listed under the corner
rows. The 12 points took 373,248 to 401,841 Newton iterations and 1,398 to
1,491 CPU s each, with eight running side by side on 8 cores, and the whole
CI run took 49 minutes.

At tt, -40 C and 1.32 V the conversion read n = 22 for X_op = 21.449, so the
coarse step put X 0.051 of a step above its threshold of 21.5. The fine step
absorbed it (x_error +0.0013), but n_corners counts it as an error, because
the bench accepts either neighbour only within 0.05 of a half step. The
comparator's lean towards bs = 1 below 2 mV at y1 (section 3.3), about 0.09
of a coarse step at -40 C, is enough to explain it, and it was not
confirmed. The resized comparator of section 9.4 is the next candidate.
The other corner points read x_error -0.0133 to +0.0459, the two slow_cold
points at -40 C closest to the specification's 0.05 (+0.039 and +0.046).

7.15 Steps at the timer trips
-----------------------------
Every stop seen after section 7.13 fell at a timer trip. The stop of section
7.14 at tt, -40 C and 1.14 V came 50 ns before the ph1 timer's trip at
856.56 us. With the comparator of section 9.4 in the netlist and the options
of section 7.13, a development run of the 13 points stopped at three more,
each 50 ns to 60 ns before a trip: tt at 85 C and 1.14 V at 30.73 us,
slow_cold at -40 C and 1.32 V at 337.13 us, and slow_cold at 85 C and 1.32 V
at 720.99 us.

The first of these stopped again at the same point with a `stop` at 31 us.
At the last accepted point the ph2 timer's long inverter output tb2 stood at
0.154 V and had grown 1.6 times in each of the last three steps of 50 ns,
while doneb2 and the gates behind it had not moved. tb2 holds about 0.5 fC
there, below the charge tolerance of 1 fC, so its rise did not shorten the
step, and the next step of 50 ns spanned the whole trip. The lower charge
tolerance made such steps rarer but did not prevent them, and where one met
a trip depended on the whole step grid, as in section 7.9.

1 fF on every node (cshunt 1e-15) was tried as a bound on the Newton
updates of the stacked gates' inner nodes. Three of 26 runs (the 13 points
with chgtol 1e-15 and with 1e-14) stopped at trips within their first five
CPU minutes, at 45.74 us, 47.16 us and 131.58 us, so it was dropped.

The deck now limits the step around the trips themselves. A first transient
of 7.8 us, at steps of at most 2 ns, measures the delay from the clk edge at
5 us to the first ph1 trip, which was 0.567 us at fast_hot, 85 C, 1.32 V
and 2.207 us at slow_cold, -40 C, 1.14 V. A bench-only source whose corners
repeat every 5 us from that delay sets a breakpoint every 5 ns from 60 ns
before each trip and every 2.5 ns from 20 ns before it to 15 ns after it.
The circuit is then reset and the conversion run. The post script finds
every trip of both timers and prints how far each fell from the measured
delay (trip_offset_min_ns, trip_offset_max_ns) and how many fell outside the
tightest part of the limit (trips_outside_window).

The trips of a conversion come earlier than the first one, by a median of
0.5 % of the delay at fast_hot, 85 C, 1.2 % at tt and 1.9 % at slow_cold,
-40 C. In the development run of section 7.17, at most 2 of the 175 trips
of a point fell outside the tightest part at 27 C and 85 C, but 163 to 170
did at -40 C, where most fell in the part with steps of 5 ns, and one or
two at each point fell 66 ns to 111 ns early, outside the limit
altogether. All 13 points ran to the end. The delay should be taken from a
trip inside the conversion, and the limit placed from it, before the stops
can be called cured.

With the step limited around the trips, the default charge tolerance of
1e-14 C was tried
again, because the tolerance of 1e-15 C costs most at the clock edges
(section 7.16). In a development run of the 13 points, slow_cold at -40 C
and 1.32 V stopped at 335.03 us, 32 ns after a fall of clk, where the
comparator of section 9.4 resolves over some 45 ns. Its latch nodes are not
followed at the default tolerance, so a step can span the decision. The
other runs had used about half of their CPU time without a stop when they
were ended by hand, and at tt that set took 309,850 Newton iterations to
the end. The deck keeps chgtol at 1e-15 C.

7.16 Cost of a conversion
-------------------------
The Newton iterations of a conversion were counted by phase of the clock
period with a development build of ngspice 45 that logs every Newton solve
(the same build as in section 7.13, used for no result). The table below
covers two periods, 36 us to 56 us, of the tt deck with the comparator of
section 9.4 and the options of section 7.13, before the step limit of
section 7.15, at both charge tolerances. Times are from the clk edge that
starts the period, and "rejected" counts the iterations of steps that the
truncation-error test refused.

.. list-table::
   :header-rows: 1

   * - Part of the period
     - Iterations, chgtol 1e-15
     - Rejected, chgtol 1e-15
     - Iterations, chgtol 1e-14
     - Rejected, chgtol 1e-14
   * - rise of clk, first 20 ns
     - 2,470
     - 759
     - 1,573
     - 534
   * - ph2 timer trip, 1.0 us to 1.2 us
     - 1,216
     - 545
     - 934
     - 462
   * - fall of clk, first 20 ns
     - 2,385
     - 827
     - 1,469
     - 488
   * - comparator, 20 ns to 200 ns after the fall
     - 835
     - 292
     - 399
     - 147
   * - ph1 timer trip, 6.0 us to 6.2 us
     - 1,752
     - 657
     - 1,494
     - 666
   * - rest of the period, steps of 50 ns
     - 1,097
     - 33
     - 1,010
     - 0
   * - two periods in all
     - 9,755
     - 3,113
     - 6,879
     - 2,297

Half of the iterations fall within 20 ns of the clk edges, where eleven kit
gates switch one after another and each edge takes some 35 solves, and a
third of all iterations are spent in refused steps. A profile of one
conversion run put three quarters of the CPU time in the evaluation of the
447 PSP transistors, so the time follows the device count times the
iterations.

Trapezoidal integration was tried on the first 200 us of five points (tt,
the deck as above). It took 82,693 iterations at tt against 93,796 with
gear, and 82,400 against 95,956 at slow_cold, -40 C, 1.14 V, but slow_cold
at 85 C and 1.14 V stopped at 55.06 us, 6 ns after a clk edge, so gear is
kept.

7.17 Conversions with the resized comparator
--------------------------------------------
The comparator of section 9.4 is in the netlist, and the deck has the step
limit of section 7.15 with chgtol 1e-15. A development run of the 13 points
with the committed netlists and deck (15 runs side by side on 8 cores) ran
every point to the end, and the CI run of commit 0e7e436 read the same
figures to the last digit:

.. list-table::
   :header-rows: 1

   * - Point
     - X_op
     - n_error
     - x_error
     - int1 swing
     - Newton iterations
   * - tt, 27 C, 1.2 V
     - 14.189
     - 0
     - -0.0098
     - 55.7 mV
     - 433,596
   * - tt, -40 C, 1.14 V
     - 21.451
     - 0
     - +0.0076
     - 41.6 mV
     - 449,688
   * - tt, -40 C, 1.32 V
     - 21.449
     - 1
     - +0.0096
     - 37.6 mV
     - 444,923
   * - tt, 85 C, 1.14 V
     - 10.100
     - 0
     - -0.0093
     - 60.4 mV
     - 427,453
   * - tt, 85 C, 1.32 V
     - 10.102
     - 0
     - -0.0109
     - 60.4 mV
     - 428,540
   * - slow_cold, -40 C, 1.14 V
     - 21.500
     - 0
     - +0.0546
     - 32.7 mV
     - 454,079
   * - slow_cold, -40 C, 1.32 V
     - 21.498
     - 0
     - +0.0655
     - 34.2 mV
     - 457,455
   * - slow_cold, 85 C, 1.14 V
     - 10.158
     - 0
     - -0.0107
     - 69.3 mV
     - 426,205
   * - slow_cold, 85 C, 1.32 V
     - 10.161
     - 0
     - -0.0118
     - 62.1 mV
     - 428,906
   * - fast_hot, -40 C, 1.14 V
     - 21.483
     - 0
     - -0.0055
     - 54.0 mV
     - 454,687
   * - fast_hot, -40 C, 1.32 V
     - 21.481
     - 0
     - -0.0060
     - 57.5 mV
     - 453,698
   * - fast_hot, 85 C, 1.14 V
     - 10.095
     - 0
     - -0.0047
     - 57.1 mV
     - 434,529
   * - fast_hot, 85 C, 1.32 V
     - 10.098
     - 0
     - -0.0052
     - 58.5 mV
     - 436,636

The supply current at tt is 3.186 uA, 28 nA above the CI run of section
7.14, which fits the comparator's larger tail current. The Newton
iterations include about 10,300 of the trip-delay run.

The coarse decision at tt, -40 C, 1.32 V is unchanged (n = 22 for
X_op = 21.449), so the comparator's offset does not explain it, and its
cause is open. The two slow_cold points at -40 C now read x_error +0.055
and +0.066, outside the specification's +-0.05, against +0.039 and +0.046
with the comparator before. This is the first recorded attempt at
x_corners. The summing units of the resized comparator are 71 fF against
32 fF, and they are shared onto y1 and y2 every cycle, so int1 and int2 see
the larger load where their OTAs are slowest. Two development runs of the
committed deck at slow_cold, -40 C, 1.32 V showed this. With the resized
comparator on summing units of 32 fF, X read +0.0484 from X_op, and with
the comparator before the resize +0.0459, the figure of the CI run of
section 7.14. The larger units therefore add about +0.017, and the
+0.046 that remains without them is already close to the limit, so the
next attempt must find what sets that error at the slow cold corner (int1
and int2 settling, or the front end's drift within a phase, section 7.12)
before the summing units are made smaller again, since their size holds the
comparator's offset down (section 9.4).

7.18 References of the present deck
-----------------------------------
The deck of section 7.17 was run at tt and at slow_cold, -40 C, 1.14 V with
the transient at reltol 1e-5 (trtol 7, and everything else as committed),
outside CI. Both read the same X word as the committed deck: X = 14.1792 at
tt and X = 21.5547 at slow_cold, -40 C, 1.14 V, so the difference is below
one count of the result (about 0.0005), inside the 0.005 and 0.01 asked of
an option set (design review, R16). The x_corners miss at slow_cold is
therefore not an error of the solution. The references took 756,108 and
775,633 Newton iterations over 244,037 and 248,161 time points, against
433,596 and 454,079 for the committed deck.

7.19 Timer trips during a conversion
------------------------------------
The first 120 us of the conversion deck of section 7.17 were run at
slow_cold, -40 C, 1.14 V with pbias, the timer bias nbias and both timer
outputs saved (a development copy with an early stop). The first ph1 trip
came 2,206.5 ns after its clk edge, the delay that the deck places its step
limit on. The later trips of both timers settled to 2,166 ns within three
periods, came back to 2,201 ns when the controller left the coarse steps,
and then drifted down again. pbias moved by about 1 mV over the same time
and nbias by 0.8 mV, which in weak inversion is the 2 % change of the timer
current. The trips therefore follow the switching activity on the bias
line, and no single trip of the first 7.8 us predicts them all. They fell
5 ns to 40 ns before the measured delay, inside the part of the limit with
steps of 5 ns.

The operating point holds still until the first fall of clk, so the deck
now puts that edge at 1 us in place of 5 us and shortens the trip-delay run
to 3.8 us. The run at tt took 6,186 Newton iterations against about 10,300
before (development run of the deck with an early stop at 70 us, where the
conversion started at 12.07 us and left the coarse steps at 62.06 us).

7.20 Conversions during the corner repairs
------------------------------------------
Single conversions were run with the committed deck during the repairs,
each on the netlists as they stood at the time. The table below gives
them. The OTA1 repair alone (section 4.7, with the core, the comparator and
the controller as in section 7.17) brought slow_cold, -40 C, 1.32 V from
+0.0655 to +0.0215. The last two runs add the three-unit core
(section 9.5) and the comparator's output latch (section 3.5), but not the
coarse wipe or the early polarity change, and ran at the default charge
tolerance of 1e-14 C in a copy of the deck.

.. list-table::
   :header-rows: 1

   * - Netlists, chgtol
     - Point
     - X_op
     - n_error
     - x_error
     - Newton iterations
     - CPU s
   * - OTA1 repair, 1e-15 C
     - tt, 27 C, 1.2 V
     - 14.189
     - 0
     - -0.0123
     - 434,030
     - 3,066
   * - OTA1 repair, 1e-15 C
     - slow_cold, -40 C, 1.32 V
     - 21.498
     - 0
     - +0.0215
     - 451,080
     - 3,248
   * - with core and latch, 1e-14 C
     - tt, 27 C, 1.2 V
     - 13.510
     - 0
     - -0.0062
     - 316,910
     - 2,182
   * - with core and latch, 1e-14 C
     - slow_cold, -40 C, 1.32 V
     - 20.819
     - 0
     - +0.0249
     - 331,910
     - 2,292

The supply current at tt read 3.186 uA and 3.204 uA. Both runs at 1e-14 C
went to the end, including slow_cold at -40 C and 1.32 V, the point that
stopped at the comparator's decision in section 7.15, but two points are
too few to rule out a stop among 13, and the comparator still takes about
45 ns to decide (section 3.9). The deck therefore keeps 1e-15 C for CI. At
1e-14 C the cost is still above 300,000 iterations. The CPU times were
taken with six to eight runs sharing the 8 cores.

7.21 Conversions with the corner repairs
----------------------------------------
The 13 points were run by the clean-clone CI run of commit f8855bb on the
repaired netlists: three npn13G2 units a core branch (section 9.5), OTA1's
wider pair and cascodes with Cl floating in every ph2 (sections 4.7 and
4.12), the coarse wipe (section 4.9), the early polarity change
(section 4.10), the comparator's output latch and guard (sections 3.5 and
3.6), and the deck with the clock starting at 1 us (section 7.19), at
chgtol 1e-15 C. The three-unit core lowered V_BE by V_T ln 3, so every X_op
moved down by about 0.6 to 0.7 against section 7.17. This is the second
recorded attempt at x_corners and at n_corners.

.. list-table::
   :header-rows: 1

   * - Point
     - X_op
     - n_error
     - x_error
     - int1 swing
     - Newton iterations
   * - tt, 27 C, 1.2 V
     - 13.510
     - 0
     - -0.0062
     - 62.3 mV
     - 440,173
   * - tt, -40 C, 1.14 V
     - 20.772
     - 0
     - -0.0122
     - 46.2 mV
     - 450,931
   * - tt, -40 C, 1.32 V
     - 20.770
     - 0
     - -0.0106
     - 38.6 mV
     - 452,220
   * - tt, 85 C, 1.14 V
     - 9.420
     - 0
     - -0.0132
     - 68.9 mV
     - 434,576
   * - tt, 85 C, 1.32 V
     - 9.423
     - 0
     - -0.0134
     - 68.2 mV
     - 433,831
   * - slow_cold, -40 C, 1.14 V
     - 20.820
     - 0
     - +0.0100
     - 39.6 mV
     - 455,908
   * - slow_cold, -40 C, 1.32 V
     - 20.819
     - 0
     - +0.0176
     - 44.9 mV
     - 453,843
   * - slow_cold, 85 C, 1.14 V
     - 9.478
     - 0
     - -0.0079
     - 73.4 mV
     - 432,441
   * - slow_cold, 85 C, 1.32 V
     - 9.480
     - 0
     - -0.0096
     - 66.3 mV
     - 434,090
   * - fast_hot, -40 C, 1.14 V
     - 20.805
     - 0
     - -0.0146
     - 64.4 mV
     - 458,586
   * - fast_hot, -40 C, 1.32 V
     - 20.803
     - 0
     - -0.0130
     - 70.3 mV
     - 461,997
   * - fast_hot, 85 C, 1.14 V
     - 9.420
     - 0
     - -0.0090
     - 63.1 mV
     - 441,280
   * - fast_hot, 85 C, 1.32 V
     - 9.423
     - 0
     - -0.0095
     - 68.0 mV
     - 446,739

Every point ran to the end with n_error 0, and x_error lies from -0.0146 to
+0.0176 at the 12 corner points, with the two slow_cold points at -40 C at
+0.0100 (1.14 V) and +0.0176 (1.32 V), against +0.0546 and +0.0655 in
section 7.17. x_corners and n_corners are therefore met at every corner point at this
second attempt. The sequence bench still reads a step-B offset part of
+0.037 to +0.045 step at slow_cold, -40 C (design review, S1), so the margin
there is smaller than the conversions show. The supply current at tt is
3.202 uA. Each point took 432,441 to 461,997 Newton iterations,
the trip-delay run included, at chgtol 1e-15 C. The CPU times of 2,712 s to
4,222 s a point are inflated, because two reference runs of a
development deck (reltol 1e-5 on these netlists, at tt and at slow_cold,
-40 C, 1.14 V) shared the cores for their first hour. Those references were
then stopped unfinished to free the cores, so the option set rests on the
references of section 7.18, which is unchanged.

7.22 Where the iterations go, and the option set at 1e-14 C
------------------------------------------------------------
The accepted time points of the conversion at tt and chgtol 1e-14 C of
section 7.20 were sorted by their place in the 10 us cycle. 37 % fell
within 100 ns of the two timer trips, 33 % within 10 ns of the two clock
edges, 5.6 % in the comparator's decision (10 ns to 100 ns after the fall
of clk) and the rest in the flat parts, where the step limit of 50 ns held
them. Each trip took about 175 points, some 120 of them set by the 26
corners of the step limit: after each corner ngspice starts again from a
step of about 0.2 ns and doubles it. The edges take about 130 points each
in the 2.5 ns in which the non-overlap chain and the switches move.

The first 120 us of the deck (trip run, idle and coarse cycles) were run at
slow_cold, -40 C, 1.14 V and chgtol 1e-14 C with the step limit changed
(development runs on the netlists of commit 640efe6). The table below gives
the Newton iterations and accepted time points of the window.

.. list-table::
   :header-rows: 1

   * - Step limit at the trips, longest step
     - Newton iterations
     - Time points
   * - committed, 26 corners from -60 ns to +15 ns, 50 ns
     - 47,221
     - 13,369
   * - none, 50 ns
     - 54,606
     - 11,708
   * - corners 10 ns apart from -60 ns to +20 ns, 50 ns
     - 45,403
     - 12,077
   * - corners 20 ns apart from -60 ns to +20 ns, 50 ns
     - 45,209
     - 11,786
   * - corners 40 ns apart from -60 ns to +20 ns, 50 ns
     - 48,768
     - 11,747
   * - corners 20 ns apart, 100 ns
     - 41,268
     - 10,653
   * - corners 20 ns apart, 200 ns
     - 41,162
     - 10,304
   * - committed, 50 ns, comparator of attempt 1 (section 3.7)
     - 45,672
     - 13,113

The limit pays for itself, since without it the trips take more
iterations than the corners cost, but corners 20 ns apart do as well as
denser ones. A decision within 5 ns would save only about 3 % of the
window at this tolerance.

Whole conversions then ran on the same netlists with three option sets.
Set A has chgtol 1e-14 C, corners 20 ns apart from 100 ns before each trip
to 20 ns after it, three corners 20 ns apart in each decision, steps of up
to 100 ns, steps of 5 ns in the trip run, and a stop at 866 us in place of
876 us (done rose at 863.2 us at slow_cold, -40 C, the latest). Set B is set A with xtrtol
10 in place of 7. The table below gives them beside the CI run of commit
f8855bb at chgtol 1e-15 C.

.. list-table::
   :header-rows: 1

   * - Point
     - x_error, CI at 1e-15 C
     - Iterations, CI at 1e-15 C
     - x_error, set A
     - Iterations, set A
     - x_error, set B
     - Iterations, set B
   * - tt, 27 C, 1.2 V
     - -0.0062
     - 440,173
     - -0.0062
     - 283,697
     - -0.0062
     - 271,060
   * - slow_cold, -40 C, 1.14 V
     - +0.0100
     - 455,908
     - +0.0086
     - 295,456
     - +0.0086
     - 281,332
   * - fast_hot, -40 C, 1.32 V
     - -0.0130
     - 461,997
     - -0.0130
     - 304,413
     - -0.0130
     - 284,461

Sets A and B read the same result word at every point. Set B takes 0.616
times the iterations of the CI run at all three points, which puts the
costliest point of that run at about 285,000. A first set with corners
20 ns apart from -60 ns only, no corners in the decision, steps of 2 ns in
the trip run and the stop at 876 us took 294,051, 291,505 (slow_cold,
-40 C, 1.32 V) and 301,257 iterations, and at slow_cold one trip fell
110 ns before the measured delay, outside its limit, which is why set A
starts the limit at -100 ns. Every run went to the end. The deck now uses
set B.

The references ran on the same netlists with the deck of commit 640efe6
(chgtol 1e-15 C, the 26 corners, steps of up to 50 ns) and the conversion's
transient at reltol 1e-5, trtol 7, outside CI. The table below compares
them with set B.

.. list-table::
   :header-rows: 1

   * - Point
     - X, reference
     - X, set B
     - Difference
     - Iterations, reference
   * - tt, 27 C, 1.2 V
     - 13.5034
     - 13.5034
     - 0
     - 766,422
   * - slow_cold, -40 C, 1.14 V
     - 20.8305
     - 20.8291
     - -0.0015
     - 786,835

Set B reads the reference's word at tt and three counts of 1/2048 below it
at slow_cold, inside the 0.005 and 0.01 asked of an option set (design
review, R16). The CI run at 1e-15 C had read the reference's word at both
points. The supply current at tt reads 3.212 uA with set B against
3.201 uA for the reference, 0.3 % high, because the bench integrates it as
a charge on the same time grid.

The first clean-clone CI run with set B (commit 8ffcc84) stopped at
slow_cold, -40 C, 1.32 V at 401 us with 'timestep too small' and a step of
1.25e-19 s, the one point that had not run with set B beforehand. 401 us is
a fall of clk, where the decision's first corner stood on the clock
source's own corner, one rounding step apart, as in section 4.11. The other
12 points ran to the end with 265,535 to 285,871 iterations and the same
result words as the development runs. The decision's corners now start
0.5 ns after each edge.
The clean-clone CI run of commit 55545f4 then ran all 13 points to the
end with 259,120 to 276,582 Newton iterations, x_error -0.0146 to
+0.0166 at the 12 corner points and -0.0062 at tt. It took 67 min 55 s
on 8 cores.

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

9. Front end over temperature and mismatch
==========================================

9.1 Start-up leak at fast_hot
-----------------------------
With no mismatch and an ideal ADC, A, B and c2 fitted at tt and alpha
trimmed at 30 C, the front end (ptat_gen and bipolar_core) left 0.55 C at
fast_hot (design review, R21). Operating points at reltol 1e-6 with one
corner shift at a time showed that ff MOS alone raised ve1 at 85 C from
519.14 mV to 520.67 mV, and left it within 0.01 mV at -40 C. At ff and 85 C
the start-up pull-down xss, with its gate at sd (10 mV) and its source on
ground, drew 4.8 nA out of pbias, because the lv NMOS threshold there is
near 0.1 V. pbias is the loop amplifier's high-impedance output, and the
loop has about 29 dB of gain (ptat_loop), so va settled 2.9 mV below vb and
the PTAT current rose by 5 %. A longer pull-down (0.15/10 um and
0.15/20 um) still leaked 2.1 nA and 1.2 nA, and two 0.15/10 um devices in
series left 0.25 C at fast_hot.

The source of xss now sits on va instead of ground. Once the loop runs, its
V_GS is -V_BE and it leaks under 1 fA. At power-up sd is high and va is low,
so it still pulls pbias down, and its current flows into the 1x diode node,
which helps the loop start. An operating point at tt gives 0.32 uA in
ptat_gen and 1.10 uA in the core and replica, as before the change.

The table below compares the front end alone before and after the change,
from development runs with the same method (26 temperatures, ideal ADC,
constants fitted to each netlist at tt).

.. list-table::
   :header-rows: 1

   * - Front end
     - tt
     - slow_cold
     - fast_hot
     - ff MOS alone
     - ve1 shift at 85 C, ff MOS alone
   * - source of xss on ground
     - 0.031 C
     - 0.186 C
     - 0.546 C
     - 0.458 C
     - +1.52 mV
   * - source of xss on va
     - 0.011 C
     - 0.230 C
     - 0.173 C
     - 0.009 C
     - -0.02 mV

The start-up and loop benches after the change (`signoff sim
signoff/glow_zoom.toml ptat_loop ptat_startup --corner tt,slow_cold,fast_hot
--out build/model`) gave the figures below. Start-up is slower than before (19.2 us, 25.2 us and
12.9 us in development runs of the old netlist), because the pull-down's
source rises with va, and stays far inside 500 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - ptat_loop phase margin
     - ptat_startup settle time
   * - tt
     - 64.7 deg
     - 25.1 us
   * - slow_cold
     - 59.3 deg
     - 32.0 us
   * - fast_hot
     - 70.0 deg
     - 17.7 us

9.2 Model bench
---------------
The model bench (model/model_bench.py, a command bench on ptat_gen,
bipolar_core and comparator) runs once for each corner and mismatch sample.
It solves the front end with `dc temp` from -40 C to 85 C in 5 C steps at
reltol 1e-6 and forms X = V_BE/dV_BE from ve1 and ve5, as the conversion
deck defines X_op. A second deck runs the comparator alone with the phase
sequence of clkgen (track in ph2, share in ph1, fire on ph1d) and y1 and y2
from 1 MOhm sources at 0.67 V and 0.60 V, and finds the y1 where bs flips by
bisection at -40 C, 30 C and 85 C. The loop model (model/loop_model.py) then
converts X at every temperature with that offset in the coarse and fine
steps, alpha is trimmed so that 30 C reads exactly 30 C, and T = A mu - B is
corrected by c2 (A mu - B)^2 with the constants of model/trim_constants.toml.
Those constants come from the nominal tt die by `make model-constants`.

The bench prints error_c, the worst over temperature, and with it the
figures below, whose spreads over the 20 samples `signoff sim` prints.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - front_end_error_c
     - the same trim with an ideal ADC (front end and its mismatch alone)
   * - pretrim_error_c
     - worst error with the nominal alpha, before the trim
   * - comparator_offset_mv
     - comparator offset referred to y1 at 30 C
   * - comparator_offset_steps
     - worst comparator offset in coarse steps, a1 dV_BE a step
   * - dvbe_source_offset_mv
     - V_T ln(I5/5 I1) of the 1:5 core sources at 30 C
   * - comparator_runs
     - 2 where the first comparator run stopped and its search was rerun

int1 enters the bench through a stage on the whole analog path, described
in section 10.6.

9.3 Results
-----------
The table below gives the worst of the 20 fixed-seed samples at each corner
from `signoff sim signoff/glow_zoom.toml model --corner C --out build/model`
(C = tt, slow_cold, fast_hot), and the nominal die from the same command
with `--samples 0`. All figures come from the model with schematic front-end
and comparator netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - error_c, nominal die
     - 0.039 C
     - 0.221 C
     - 0.180 C
   * - error_c, worst sample
     - 4.31 C (sample 16)
     - 1.91 C (sample 3)
     - 11.36 C (sample 16)
   * - samples over 1.0 C
     - 4
     - 1
     - 6
   * - front_end_error_c, worst sample
     - 0.86 C
     - 0.96 C
     - 0.84 C
   * - pretrim_error_c, range
     - 0.56 C to 23.4 C
     - 0.26 C to 22.7 C
     - 0.27 C to 22.7 C
   * - comparator_offset_mv, range
     - -14.4 to 19.2
     - -11.2 to 9.2
     - -24.5 to 31.9
   * - comparator_offset_steps, worst
     - 0.85
     - 0.69
     - 1.46
   * - dvbe_source_offset_mv, range
     - -0.37 to 0.38
     - -0.40 to 0.40
     - -0.34 to 0.36

The specification's limit of 1.0 C is missed at every corner. Every sample
over 1.0 C has a comparator offset of more than half a coarse step, against
the 0.3 step allowed by the design review (C2). The coarse step then returns
n one step off where X lies near a half step, and the fine step cannot reach
X. The comparator offset at y1 has a spread of 8.3 mV rms at tt and 13.6 mV
at fast_hot, where its netlist expects about 1.5 mV from the input pair.
Which of its devices carry the rest was not examined, and the comparator is
not changed here.

The front end with its mismatch and an ideal ADC stays under 1.0 C, with
little margin. In development runs at fast_hot with one group's mismatch at
a time (the others held at nominal by mm_ok = 0, with the samples' own
seeds) the worst was
0.30 C for the core's PMOS sources (dvbe_source_offset 0.12 mV rms), 0.70 C
for the core's npn13G2 pair and 0.38 C for ptat_gen, against 0.84 C for all
of them. The npn13G2 mismatch is the kit's 10 % of emitter area for each
device, and it spreads X at 30 C from 12.2 to 15.6, which the alpha trim
removes only in part. Four npn13G2 units for each core branch (separate
instances) brought the fast_hot worst of the front end from 0.83 C to
0.65 C in the same kind of run, over another draw.

9.4 Attempts at temperature_error
---------------------------------
Attempt 1. The model bench as committed, on the front end with the start-up
fix of section 9.1, read 4.31 C at tt, 1.91 C at slow_cold and 11.36 C at
fast_hot (section 9.3), against the specification's 1.0 C. The misses
follow from the comparator offset. A comparator whose offset stays under
0.3 step (about 5 mV at y1 at -40 C) is needed before the next attempt, and
more npn13G2 units in the core would widen the front end's margin.

Attempt 2, in a development copy of the project and not yet in the product
netlist. Runs of the model bench's comparator deck at tt and 30 C over ten
seeds, with one group's mismatch at a time, gave an offset spread at y1 of
2.6 mV for the input pair, 3.4 mV for xm3 and xm4, 3.5 mV for xm5 and xm6,
1.7 mV for the resets xm9 and xm10 and 1.2 mV for the SR latch, and 0.6 mV
or less for every other group. The latch devices were at minimum length
with 0.07 um2 to 0.13 um2 of gate, where the kit's length spread adds to
the threshold spread, and their mismatch reached the input through little
gain, because the full tail switch put the pair, whose gates sit near
ground, in strong inversion. In the copy the tail is a starved 0.3/4 um
device, which keeps the pair in weak inversion, the pair is 16/2 um, xm3
and xm4 are 8/0.5 um, xm5 and xm6 are 4/1 um, and the summing units are
71 fF (6.9 um square), because the pair's gate capacitance scales its
offset at y1 by (C1 + C2 + Cgate)/C1. The same runs read 8.5 mV before and
1.6 mV after. A full tail with the new sizes read 8.9 mV, and xm3 and xm4
of 1/4 um read 18.9 mV. The device count is unchanged. The model bench's
comparator search also needed a third step limit of 10 ns, because fast_hot
sample 3 stopped at 50 ns and 20 ns near its flip point.

After a new fit of the constants, the model bench in the copy gave the
worst samples below, within the specification's 1.0 C at every corner on
the schematic.

.. list-table::
   :header-rows: 1

   * - Worst of 20 samples
     - tt
     - slow_cold
     - fast_hot
   * - error_c
     - 0.845 C
     - 0.946 C
     - 0.831 C
   * - comparator_offset_steps
     - 0.183
     - 0.193
     - 0.255
   * - front_end_error_c
     - 0.878 C
     - 0.941 C
     - 0.826 C

The comparator decision bench made no wrong decision at 2 mV of either sign
and decided within 45.9 ns, 43.8 ns and 49.4 ns at tt, slow_cold and
fast_hot (it took 1.2 ns to 2.2 ns before), and ota1_ac and ota2_ac met
their rows with the heavier summing load. The comparator drew 39 nA from
vdda in one development run with ideal phases, against 8.5 nA before. The
front end then sets the error, with 0.946 C at slow_cold, so the margin is
thin.

The comparator is now in the netlist, with the constants refitted by
`make model-constants` (alpha 12.825, A 668.41, B 290.46, c2 2.32e-4). The
whole conversion with it is in section 7.17: it met every corner row but
x_corners at the two slow_cold points at -40 C and the coarse decision at
tt, -40 C, 1.32 V, which it did not change.

9.5 More npn13G2 units in the core
----------------------------------
Attempt 3. The attempts of section 9.4 left the front end with 0.94 C of
the specification's 1.0 C (design review, finding M1), and the margin
wanted is 0.8 C. The kit draws the npn13G2 emitter area mismatch at 10 %
for each instance whatever its Nx, so only separate units average it.

Candidates were compared first in development runs of the worktree that
solved the model bench's front-end deck alone (no comparator search) over
the bench's 20 fixed seeds at each corner, with alpha, A, B and c2 fitted to
each netlist's nominal tt die from X_op. Each added instance moves the
seeded draws of every device after it, so the worst of 20 samples moves by
the draw as well as by the design. The rms over the 20 samples is the
steadier measure. The table below gives the worst front-end error with its
sample, and the rms.

.. list-table::
   :header-rows: 1

   * - npn13G2 units
     - tt
     - slow_cold
     - fast_hot
   * - core 1 a branch (as committed)
     - 0.872 C (12), 0.415 C
     - 0.947 C (10), 0.467 C
     - 0.832 C (10), 0.416 C
   * - core 2 a branch
     - 0.798 C (12), 0.347 C
     - 0.696 C (10), 0.405 C
     - 0.622 C (12), 0.353 C
   * - core 3 a branch
     - 0.703 C (12), 0.325 C
     - 0.690 C (7), 0.392 C
     - 0.611 C (7), 0.339 C
   * - core 4 a branch
     - 0.632 C (12), 0.322 C
     - 0.728 C (7), 0.393 C
     - 0.648 C (7), 0.337 C
   * - core 2, ptat_gen 2 and 16
     - 0.960 C (7), 0.350 C
     - 1.198 C (7), 0.424 C
     - 1.034 C (7), 0.371 C
   * - core 3, ptat_gen 2 and 16
     - 0.924 C (7), 0.327 C
     - 1.164 C (7), 0.382 C
     - 1.005 C (7), 0.329 C

Two units a branch leave no room for the comparator's share at tt. The rms
stops falling after three, because the rest comes from ptat_gen and the
core's PMOS sources (section 9.3). Doubling ptat_gen's bipolars to 2 and 16
(ratio kept at 1:8) did not lower the rms and costs nine more npn13G2, so
ptat_gen is unchanged. bipolar_core now has three units in each of ve1, ve5
and ve5r, and the constants were refitted by `make model-constants`
(alpha 11.657, A 646.05, B 272.20, c2 -8.1e-7, fit error 0.040 C). V_BE
falls by V_T ln 3, about 29 mV (ve1 604.4 mV before and 575.4 mV after at
the conversion deck's tt operating point), and X at 30 C falls by about 0.7.

The model bench (`signoff sim signoff/glow_zoom.toml model --corner C`, 20
fixed-seed samples) gave the worst samples below. The runs before the change
are of commit 6372a46, those after of the commit that adds the units. The
fast_hot run before the change was not repeated, and its figures are those
of section 9.4, whose tt and slow_cold figures the runs of 6372a46 repeat to
the last digit. The goal of 0.8 C is met at every corner, and the
comparator's share stays under 0.03 C.

.. list-table::
   :header-rows: 1

   * - Worst of 20 samples
     - tt
     - slow_cold
     - fast_hot
   * - error_c, before
     - 0.845 C (sample 12)
     - 0.946 C (sample 10)
     - 0.831 C (section 9.4)
   * - front_end_error_c, before
     - 0.878 C (sample 12)
     - 0.941 C (sample 10)
     - 0.826 C (section 9.4)
   * - error_c, after
     - 0.698 C (sample 12)
     - 0.710 C (sample 7)
     - 0.592 C (sample 7)
   * - front_end_error_c, after
     - 0.706 C (sample 12)
     - 0.688 C (sample 7)
     - 0.608 C (sample 7)
   * - x_op_30c spread (sigma), before and after
     - 0.864, 0.587
     - 0.866, 0.588
     - not rerun, 0.589

The cost was counted on a copy of the conversion deck that stops at 150 us
with the product deck's `tran 1u 880u 0 50n` line, at tt, 27 C and 1.2 V.
The counts below are those of `rusage all` at the stop, and include the
7.8 us timer run ahead of the transient (10,317 and 10,387 iterations).

.. list-table::
   :header-rows: 1

   * - Conversion deck to 150 us, tt
     - Before
     - After
   * - Transient iterations
     - 72,489
     - 72,358
   * - Transient timepoints
     - 22,653
     - 22,504
   * - Rejected timepoints
     - 4,958
     - 4,901
   * - Transient load time
     - 388.5 s
     - 364.5 s

The six added npn13G2 changed the count by less than 0.2 %. The load time
went down, against the larger matrix, because the machine's load changed
between the runs, so only the counts compare.

ptat_loop and ptat_startup (`signoff sim signoff/glow_zoom.toml ptat_loop
ptat_startup --corner tt,slow_cold,fast_hot`) gave the figures below, within
0.1 deg and 0.1 us of those of section 9.1.

.. list-table::
   :header-rows: 1

   * - Corner
     - ptat_loop phase margin
     - ptat_startup settle time
   * - tt
     - 64.72 deg
     - 25.11 us
   * - slow_cold
     - 59.28 deg
     - 31.99 us
   * - fast_hot
     - 69.96 deg
     - 17.75 us

10. First integrator layout
===========================

int1 is drawn by layout/int1.py from the kit's PCells and written to
build/gds/int1.gds by `make layout`. The first drawing stood every device in
rows above channels with one Metal3 track for each net of the row, and ran
every net that left a row up its own Metal2 spine (design review, finding
L1). It covered 123,924 um2 and carried 7,862 fF of wiring, and a
conversion on it missed n and X. It was replaced by the floorplan below.

The block is drawn as an upper half, the P side, and its mirror about the
horizontal axis, the N side, so that every differential path has the same
wiring on both sides by construction. From left to right a half holds the
bias resistors with the vcm diode, the OTA, the side's switches with the
capacitors over them, the sampling array with its group switches on its
outer edge, the runs to the other half, and the reference-line switches
under the two 40 um decoupling capacitors. The Cs switches sit in the
group switches' bank right above Cs (section 10.7). Devices stand in
banks, a row of NMOS below a short channel of Metal3 lines and a row of
PMOS or capacitors above it. The script names each bank's lines in order, and each line runs
only from its first pin to its last tie. Shared nets cross the axis on
Metal4 runs beside each bank. A switch that joins its own side to the other
(the crossed input and output choppers, the y1 clear, the Cint1 short) ends
on a line of the other side's net, and a crossed run on the axis joins that
line to the other half's own. The clear, short and idle switches between
the sides are drawn as one 0.3 um half in each half, so spice/int1.spice now
gives them 0.6 um. Cl is drawn 24 um by 6 um instead of 12 um square, for the
height of its row.

The OTA sits beside the choppers on the axis. Each half holds its side's
input-pair and cascode halves, its four loads and PMOS cascode, four of the
eight tail units and one half of every bias device. The pair's halves of one
side sit above the axis and those of the other below it, which a gradient
would turn into an offset that the choppers remove.

.. figure:: int1_layout.png

   int1 as drawn, P side above the axis, rendered from build/gds/int1.gds by
   `make layout-png`.

10.1 Sampling array
-------------------

Each side's 33 units fill three rows of eleven, and the dummy ring and a
bus row on the axis surround them. The groups pair point-symmetrically about
Cs in the middle of the middle row, with k0 below it and the guard above it.
The table below gives the P side from its outer row to the row next to the
axis. The N side is its mirror.

.. list-table::
   :header-rows: 1

   * - Row
     - Columns 0 to 10
   * - outer
     - k3 k4 k3 k4 k2 guard k4 k4 k3 k4 k4
   * - middle
     - k4 k3 k4 k2 k1 Cs k1 k2 k4 k3 k4
   * - axis
     - k4 k4 k3 k4 k4 k0 k2 k4 k3 k4 k3

The top plates of each column share one TopMetal1 strap down to the side's
top-plate bus on the axis, so every unit sees the strap cross its bottom
plate twice and the guard, at the head of its column, once. Twice the
guard's wire then equals one unit's. The guard is 6 um by 2.96 um in
place of 2.975 um, which puts twice its capacitance, wire included, at a
unit's. Each bottom plate drops into a Metal2 track in the column gap to its
right and runs out to its group's line beyond the dummy ring. Two grounded
Metal5 strips lie either side of each top-plate bus. Without the outer one
the bus added 0.13 fF to each unit of the row beside it, and k0 read 0.24 %
above Cs.

The table below gives the top-to-bottom capacitance per unit, from
`make layout-caps` at the commit of this section (signoff extract, then
layout/array_caps.py, the kit's typical MIM values). Both sides read the
same to the last digit. No bottom plate couples onto the other side's top
plate at all (cross_coupling_pct = 0).

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Wire per unit
     - Per unit, wire included
     - Against Cs
   * - Cs
     - 1
     - 0.634 fF
     - 55.594 fF
     - 0
   * - k0
     - 1
     - 0.682 fF
     - 55.641 fF
     - +0.086 %
   * - k1
     - 2
     - 0.619 fF
     - 55.579 fF
     - -0.027 %
   * - k2
     - 4
     - 0.622 fF
     - 55.582 fF
     - -0.021 %
   * - k3
     - 8
     - 0.612 fF
     - 55.572 fF
     - -0.039 %
   * - k4
     - 16
     - 0.619 fF
     - 55.579 fF
     - -0.026 %
   * - guard, twice its own
     - 0.5
     - 0.862 fF
     - 55.575 fF
     - -0.034 %

The guard's match relies on its wire, which does not scale with the MIM
corners. At cap_wcs and cap_bcs (area 10 % off, edge fixed) it reads about
-0.15 % and +0.11 % against Cs, an estimate of the layout review, not a run.
Cg/Cs stays within 0.001 of 0.5 there.

10.2 Wiring and budgets
-----------------------

The figures below come from `signoff run signoff/int1.toml` on the drawing
of section 10.7 with the vcm diode's second tap (section 10.4), a
development run. The kit's density and antenna rules were not run. The wiring is over its goal since the Cs switches moved
above Cs (section 10.7), and the goal's miss is listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Value
   * - int1.area_um2 (336.4 um by 112.1 um)
     - 40,000 um2
     - 37,697 um2
   * - int1.wiring_fF
     - 2,500 fF
     - 2,660 fF, missed
   * - Capacitors between two nets in the extraction
     -
     - 1,387 (4,015 in the first drawing)
   * - array_ratio_error_pct
     - 0.1 %
     - 0.086 %
   * - cross_coupling_pct
     - 0.1 %
     - 0
   * - pn_wiring_mismatch_pct
     - 10 %
     - 1.6 %

The kit's deck tests the latch-up rule LU.b shape by shape. It flags an N+
active shape outside NWell only when no part of it lies within 20 um of a
substrate tie, so a long device tied at one end passes it. `make
layout-ties`, which CI runs, measures the distance of every part of that
active from the nearest tie (layout/tie_distance.py). In a development run
on this drawing the farthest part lies 12.430 um from a tie, in the middle
of a 15 um input-pair device (-151.265 um, -13.097 um).

The P and N wiring of the nets below is the sum of the extracted capacitors
of each net, from `make layout-caps` on the same drawing.

.. list-table::
   :header-rows: 1

   * - Net
     - P side
     - N side
   * - sump, sumn
     - 44.94 fF
     - 44.94 fF
   * - topp, topn
     - 61.13 fF
     - 61.13 fF
   * - y1p, y1n
     - 89.14 fF
     - 90.56 fF
   * - bsp, bsn
     - 11.58 fF
     - 11.58 fF
   * - bkp4, bkn4
     - 125.79 fF
     - 125.79 fF

10.3 Loop crossing on the drawn int1
------------------------------------

ota1_ac on the extracted int1 first read a loop crossing of 105.2 kHz at
slow_cold against 139.4 kHz on the schematic, below the project's 127 kHz
row. Bench-only copies of that deck with groups of extracted capacitors
deleted showed where it went. With no wiring at all the extracted devices
read 158.6 kHz, and the wiring on y1, the OTA outputs and Cint1's output
plates cost most of the difference. The attempts are below, each an ota1_ac
run at slow_cold on a development state of layout/int1.py.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Loop crossing, slow_cold
   * - Single-row chopper, OTA and bias banks on the axis, as first redrawn
     - 105.2 kHz
   * - 1. Choppers next to the side runs, port labels off the far ends of y1 and sum lines
     - 106.1 kHz
   * - 2. NMOS cascodes in the loads' bank, P and N output lines kept apart
     - 109.6 kHz
   * - 3. OTA, choppers and bias mirrored into the halves
     - 120.6 kHz
   * - 3a. Spacers beside the output lines, capacitors moved over the side switches
     - 119.1 kHz
   * - 4. Four load units a side and eight tail units (three and six before)
     - 143.4 kHz

Attempt 4 changes the circuit. OTA1 draws 1.23 uA at tt in place of 1.03 uA,
and its gain and phase margin stay above their rows at every corner, as in
the table below (ota1_ac at the commit of this section).

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain, extracted
     - DC gain, schematic
     - Loop crossing, extracted
     - Loop crossing, schematic
     - Phase margin, extracted
   * - tt
     - 67.52 dB
     - 67.66 dB
     - 181.1 kHz
     - 244.3 kHz
     - 83.9 deg
   * - slow_cold
     - 66.37 dB
     - 70.10 dB
     - 143.3 kHz
     - 171.5 kHz
     - 84.6 deg
   * - fast_hot
     - 65.82 dB
     - 60.48 dB
     - 233.3 kHz
     - 321.8 kHz
     - 82.8 deg

10.4 Failures met
-----------------

The first mirrored cell shorted ve1 to ve5, vdda to cdsb and ibias1 to rf.
The two decoupling capacitors' runs shared one x, and the bias bank's lines
ran on into the side runs at the height of the mirrored side lines. Lines
now end at their last pin or tie, and banks whose lines reach the same runs
keep apart in height, which the script asserts.

The lower half's group switches sat in a well that reached vdda only
through the runs on the right, which met the left half's vdda nowhere. A
vdda line over the side switches joins them.

Shared nets of the mirrored OTA (tail, vbcp, ibias1) and the chopper
controls first stayed within each half, and LVS found two of each. Their
runs now cross the axis, where the two halves' runs meet.

Drawing 1 of section 10.7 first failed the kit's rule NBL.b under the ve1
decoupling capacitor. With the Cs switches gone from the reference-line
bank, the tap pair after its rail switches and the one at its end stood
side by side, and their wells left a 0.52 um notch. The tap pair after the
rail switches now stands only where other switches follow it. Spacer lines
between the four delayed-phase lines and runs, tried for the wiring goal,
raised the wiring from 2,660 fF to 2,682 fF and left six Metal3 endcap
faults (V3.c1) at the empty runs, and were taken back.

The vcm diode's active is 20.68 um long, and with a substrate tap at its
right end only, its left end lay 21.43 um from a tie, over the 20 um of
LU.b. The kit's deck passed it, as above. A tap now stands at each end.
Where the diode moved 1.5 um right to make room for the left tap, Magic
listed the extracted devices in another order, and in the CI run of commit
ba94683 the conversion at fast_hot, 85 C, 1.14 V stopped at 61.56 us with
'timestep too small', where the coarse step hands over to the fine step.
The left tap now stands before the bank's start, the diode keeps its place,
and the extraction differs from the one before only by 2.6 aF between vcm
and vssa. In the CI run of commit 195ec2d all 13 conversion points ran
to the end. On the extraction of commit ba94683 the conversion at fast_hot,
85 C, 1.14 V ran to the end with steps of up to 50 ns (294,238 iterations)
and 20 ns (341,960), both reading x_error -0.0034, as the CI run of commit
195ec2d does there, and a reference at reltol 1e-5, trtol 7, chgtol
1e-15 C and 50 ns stopped at 101 us (development runs of the deck with
only these options changed).

The wiring came to 5,218 fF at first, against 2,500 fF. Most of it was
coupling between long parallel lines and runs, since the extraction
couples a wire to its neighbours up to 8 um away. Lines trimmed to their
ties gave 3,361 fF. The rail and Cs switches moved to the reference-line
bank and the group switches next to the runs gave 2,985 fF. Runs at 0.9 um
pitch gave 2,758 fF, and the Metal4 shield over the column-gap tracks was
dropped (its ground coupling cost 84 fF, and the array ratio stayed within
0.1 % without it), which gave 2,674 fF. Line orders that keep long lines
apart, spacers between output lines, and the mirrored OTA then gave the
figure above.

10.5 Conversions on the drawn int1
----------------------------------

glow_zoom.toml gives int1 its layout key, so every bench simulates the
extracted int1. The table below gives the 13 conversion points, from
`signoff sim signoff/glow_zoom.toml conversion -j 8` on a clean worktree of
commit 6e1269b, whose netlists and drawing are those of this section's
commit (a development run, eight points at a time with up to three short
benches beside them). The schematic figures are those of the CI run of
commit 55545f4, with three OTA1 load units a side. n is right at every
point. X reads low at every cold point.

.. list-table::
   :header-rows: 1

   * - Point
     - X_op
     - x_error, extracted
     - x_error, schematic
     - Newton iterations
     - CPU s
   * - tt, 27 C, 1.2 V
     - 13.510
     - -0.0436
     - -0.0062
     - 273,751
     - 2,100
   * - tt, -40 C, 1.14 V
     - 20.772
     - -0.2003
     - -0.0137
     - 285,194
     - 2,313
   * - tt, -40 C, 1.32 V
     - 20.770
     - -0.1971
     - -0.0106
     - 273,957
     - 2,109
   * - tt, 85 C, 1.14 V
     - 9.420
     - -0.0129
     - -0.0132
     - 273,953
     - 2,089
   * - tt, 85 C, 1.32 V
     - 9.423
     - -0.0141
     - -0.0134
     - 276,404
     - 2,135
   * - slow_cold, -40 C, 1.14 V
     - 20.821
     - -0.4387
     - +0.0086
     - 279,481
     - 2,204
   * - slow_cold, -40 C, 1.32 V
     - 20.819
     - -0.4321
     - +0.0166
     - 283,387
     - 2,279
   * - slow_cold, 85 C, 1.14 V
     - 9.477
     - -0.0102
     - -0.0093
     - 269,302
     - 2,048
   * - slow_cold, 85 C, 1.32 V
     - 9.480
     - -0.0070
     - -0.0096
     - 260,993
     - 2,021
   * - fast_hot, -40 C, 1.14 V
     - 20.805
     - -0.0559
     - -0.0146
     - 284,017
     - 2,068
   * - fast_hot, -40 C, 1.32 V
     - 20.803
     - -0.0558
     - -0.0130
     - 280,213
     - 2,076
   * - fast_hot, 85 C, 1.14 V
     - 9.419
     - -0.0083
     - -0.0090
     - 275,964
     - 2,051
   * - fast_hot, 85 C, 1.32 V
     - 9.422
     - -0.0088
     - -0.0095
     - 277,227
     - 2,032

The iterations stay within the 300,000 of the cost rows, and a point costs
about 1.2 times the schematic's CPU, which the extraction's 1,294
capacitors between nets explain. The supply current at tt reads 3.469 uA
(3.212 uA on the schematic), 0.2 uA of it for OTA1's fourth load units.

The sequence bench (a development copy that saves more nodes) at
slow_cold, -40 C, 1.14 V showed the cause. On the extracted int1 its
step-B offset part read -0.43 step against +0.035 on the schematic. The
same deck was run again with groups of extracted capacitors deleted from
the int1 netlist, as in the table below. The V_BE sample on Cs falls
short. Its bottom plate ran from the array over the group switches and the
runs to its switches in the reference-line bank, 56 fF of wire that
coupled 35 fF to moving nets (the N side's Cs bottom plate, k4's lines, the
rails and the reference lines). Neither stronger park switches nor wider Cs
switches changed the figure.

.. list-table::
   :header-rows: 1

   * - Extracted capacitors deleted
     - Step-B offset part
   * - none
     - -0.432 step
   * - all
     - -0.003 step
   * - on the reference lines, rails and bottom plates
     - +0.018 step
   * - on the summing, gate, output and top-plate nets
     - -0.412 step
   * - between bottom plates only
     - -0.230 step
   * - between bottom plates and the lines and rails only
     - -0.237 step
   * - between Cs bottom plates and every net but vssa and the top plates
     - +0.003 step
   * - between the k groups' bottom plates and other nets
     - -0.471 step
   * - none, park PMOS four times wider
     - -0.433 step
   * - none, Cs and Cs-line switches 1 um
     - -0.474 step

The attempts at x_typical and x_corners on the drawn int1 were these.

1. The drawing of this section: x_error -0.439 at slow_cold, -40 C,
   1.14 V, and -0.0436 at tt (the table above).
2. Cs bottom plates on 1 um switches, with vssa and vdda beside their
   lines and runs (commit 1d005c2): the sequence bench read -0.28 step,
   and the conversion at slow_cold, -40 C, 1.14 V stopped at 33.17 us with
   'timestep too small' at the PTAT generator's npn13G2. The change was
   taken back.
3. The Cs switches moved beside the array into the group-switch banks, so
   that the Cs bottom plate carries 20 fF of wire, a development copy: the
   sequence bench read -0.088 step. That drawing had 2,700 fF of wiring
   against the 2,500 fF budget and two DRC errors, and no conversion ran
   on it.

The clean-clone CI run of commit 8810de9 read the same figures at all 13
points, with the same iteration counts, in 72 min 9 s on 8 cores, each
point taking 1,907 s to 2,160 s of CPU. x_typical, x_corners and the
coarse bit beside its threshold (1 wrong at tt, -38.3 C, 1.32 V) were
listed in signoff/pending with these figures until the repair of section
10.7.

10.6 int1 in the model bench
----------------------------
The model bench (section 9.2) now takes int1's X error from a third deck on
the whole analog path. The deck holds ptat_gen, bipolar_core, the extracted
int1, int2, the comparator and clkgen, wired by spice/glow_zoom.spice, with
the controller's outputs from PWL sources through 1 kOhm as in the sequence
bench. It runs at -40 C, 30 C and 85 C at the corner's supply. At each
temperature a short transient through the first trip of each timer gives
their delays, X_op and n, and a second transient runs 13 fine cycles.
The first three take the circuit from its operating point toward its
cycling state, cycles 4 to 8 are read with pol 0, cycle 9 sets pol one
cycle ahead as the controller does, and cycles 10 to 13 are read with
pol 1 after the clear of step B. chop toggles every cycle, as the
controller has it, while k holds for two cycles (n + 1, n - 1, n - 1,
n + 1, n + 1 and n - 1, n - 1, n + 1, n + 1).

Each read cycle's charge on Cint1 is taken in steps of 2 Cs dV_BE, with the
sign of its step's polarity, less its ideal charge X_op - k. Within each
polarity that error is solved by least squares as a gain times the ideal
charge, a memory times the ideal charge of the cycle before (none after a
clear), OTA1's offset with the sign of chop, and an offset. The X error e at
that temperature is the mean of the two polarities' offsets. An offset of a
cycle's charge moves X one for one, while the gain, the memory and the
chopped offset cancel in the loop, so the bench adds the quadratic through
the three values of e to the loop model's X at every temperature before
the alpha trim. The figures below are printed beside those of section 9.2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - error_c
     - worst error after the trim, loop model and int1
   * - loop_error_c
     - the same without int1, the former error_c
   * - int1_x_error_m40c, int1_x_error_30c, int1_x_error_85c
     - e at -40 C, 30 C and 85 C, in steps
   * - int1_newton_iterations
     - Newton iterations of the stage, all six transients, from rusage
   * - int1_stages
     - 1, or 2 and 3 where the stage ran again with shorter steps
   * - int1_cpu_s
     - CPU time of the stage's ngspice process
   * - int1_x_op_shift
     - largest difference between the stage's X_op and the front end's

The stage runs with reltol 5e-3, xtrtol 10, steps of up to 500 ns and the
conversion deck's corners at the timer trips, and the trip run takes steps
of up to 100 ns. A run without corners at the trips stopped at a trip with
'timestep too small'. Each timer gets corners at its own delay, because a
slow_cold mismatch sample had its ph2 trip 0.65 us away from its ph1 trip
and stopped at the uncovered one. The conversion deck's corners in the
comparator's decision were left out, which saved about 700 iterations a
run. Where a mismatch sample still stops with 'timestep too small' at an
npn13G2, the stage runs again with steps of up to 100 ns and 50 ns, then
20 ns in both, as the comparator search does, and only a clean run counts.
In the first 60-sample run one tt and one slow_cold sample stopped that way,
and both read with the second set.

The stage took 41,083 to 46,866 Newton iterations and 131 s to 147 s of CPU
at the nominal die of the three corners (section 10.6.4), against the
30,000 iterations aimed at and 56,488 for the sequence bench's ten cycles at
slow_cold. A sample that runs the stage again takes about 8,000 more.

Sections 10.6.1 to 10.6.3 give the stage's first version on the drawing of
section 10.5. It read one chop pair a polarity (cycles 4 and 5 and cycles 7
and 8 of eight, with k moving with chop) and took e as the mean of each
pair. Section 10.6.4 gives why it was changed. In that version three
cycles ahead of the pol 0 pair were too few for the circuit to settle
fully. A development run of 16 cycles at slow_cold, -40 C and 1.14 V
(reltol 1e-3, an idle cycle ahead of the first) read the pol 0 pair at
-0.369 step after two cycles, -0.437 after three and -0.466 after five,
while the pol 1 pair read within 0.01 step of its later pairs.

10.6.1 Agreement
~~~~~~~~~~~~~~~~
The table below compares e with the sequence bench (`signoff sim
signoff/glow_zoom.toml int1_sequence --corner C`, offset parts of step A
and step B at the corner's temperature and supply) and with the
conversions of section 10.5 (x_error at 1.14 V and 1.32 V). The stage's
values come from the nominal model runs of section 10.6.3. The tt value at
27 C is read from the quadratic. All are development runs of the worktree
on the extracted int1.

.. list-table::
   :header-rows: 1

   * - Point
     - e, stage
     - Sequence bench, step A and step B
     - Conversions, 1.14 V and 1.32 V
   * - slow_cold, -40 C
     - -0.429 (pol 0 -0.421, pol 1 -0.438)
     - -0.225, -0.432 (1.14 V)
     - -0.4387, -0.4321
   * - slow_cold, 85 C
     - -0.022
     - 
     - -0.0102, -0.0070
   * - tt, -40 C
     - -0.175
     - 
     - -0.2003, -0.1971
   * - tt, 27 C
     - -0.022
     - -0.079, -0.016 (1.2 V)
     - -0.0436 (1.2 V)
   * - tt, 85 C
     - -0.007
     - 
     - -0.0129, -0.0141
   * - fast_hot, -40 C
     - -0.019
     - 
     - -0.0559, -0.0558
   * - fast_hot, 85 C
     - -0.005
     - +0.010, +0.015 (1.32 V)
     - -0.0083, -0.0088

At slow_cold the stage reads within 0.012 step of the conversions and
within 0.003 step of the sequence bench's step B. Step A of the sequence
bench starts from its operating point and is not comparable. At tt the
stage reads 0.022 to 0.026 step less than the conversions, and at
fast_hot, -40 C it reads 0.037 step less, which is outside the 0.03 step
aimed at. At -40 C the stage reads smaller errors than the conversions at
every corner, so error_c errs toward passing there. The cause of the
shortfall at fast_hot and tt was not examined.

10.6.2 Reference run
~~~~~~~~~~~~~~~~~~~~
The stage's deck of commit 3d04635 at slow_cold, whose corners follow the
ph1 timer alone, was run at -40 C alone with reltol 1e-5, xtrtol 7, steps
of up to 50 ns and steps of 5 ns in the trip run, and with its own options
(development runs of the worktree). The table below gives both. At the
nominal die both timers trip within a few nanoseconds of each other, and
the committed stage read e = -0.4294 at the same point.

.. list-table::
   :header-rows: 1

   * - Option set
     - e
     - pol 0 pair
     - pol 1 pair
     - Newton iterations at -40 C
   * - stage, reltol 5e-3
     - -0.4291
     - -0.4211
     - -0.4372
     - 10,127
   * - reference, reltol 1e-5
     - -0.4354
     - -0.4287
     - -0.4420
     - 59,239

The stage's options read e 0.006 step above the reference. The reference
took 224 s of CPU for its one temperature.

10.6.3 Results
~~~~~~~~~~~~~~
The table below gives the nominal die of `signoff sim
signoff/glow_zoom.toml model --corner C --samples 0 --out build/dev/model_C`
at each corner, development runs of the worktree on commit 2f884c8 with
other simulations sharing the machine, so that the CPU times are high. The
figures come from the model with schematic front end, comparator, int2 and
clkgen, and the extracted int1.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - error_c
     - 1.027 C
     - 2.398 C
     - 0.247 C
   * - loop_error_c
     - 0.054 C
     - 0.240 C
     - 0.204 C
   * - int1_x_error_m40c
     - -0.1748
     - -0.4294
     - -0.0193
   * - int1_x_error_30c
     - -0.0183
     - -0.0799
     - -0.0003
   * - int1_x_error_85c
     - -0.0074
     - -0.0218
     - -0.0051
   * - int1_newton_iterations
     - 32,368
     - 29,830
     - 29,670
   * - int1_cpu_s
     - 106.8 s
     - 94.1 s
     - 97.6 s
   * - int1_x_op_shift
     - 0.006
     - 0.004
     - 0.039

The worst error lies at -40 C at every corner. At slow_cold it is +2.40 C
at -40 C and -0.84 C at 85 C, and at tt +1.03 C at -40 C. temperature_error
therefore missed the specification's 1.0 C at slow_cold and, by a small
margin, at tt on the drawing of section 10.5, as x_typical and x_corners
did. The mismatch samples were not run at 20 samples a corner there.
Two samples at slow_cold (`signoff sim signoff/glow_zoom.toml model
--corner slow_cold --samples 2 --out build/dev/model_sc_s2`, a development
run on commit 2f884c8) both ran to the end. The table below gives them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sample 1
     - Sample 2
   * - error_c
     - 1.259 C
     - 1.969 C
   * - loop_error_c
     - 0.228 C
     - 0.430 C
   * - int1_x_error_m40c, 30c, 85c
     - -0.236, -0.032, +0.020
     - -0.271, -0.044, -0.014
   * - int1_newton_iterations
     - 32,229
     - 31,691
   * - int1_cpu_s
     - 99.1 s
     - 99.4 s
   * - int1_x_op_shift
     - 0.003
     - 0.003

int1_x_op_shift stays at 0.003 in both samples, so the stage's front end
takes the same mismatch draw as the front-end deck.

The stage's X_op agrees with the conversions' (9.419 and 9.422 at
fast_hot, 85 C), while the front-end deck of section 9.2 reads 9.462 there.
The model adds e to the front-end deck's X, so that difference stays in
error_c, and its cause was not examined. A, B and c2 were fitted by `make
model-constants` to the loop-only X of the nominal tt die, and were not
fitted again with int1.

10.6.4 Offset under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first version's 60-sample run on drawing 2 of section 10.7 read
error_c up to 1.034 C, at slow_cold sample 13, and two samples stopped
with 'timestep too small'. A conversion with that sample's mismatch at
slow_cold and 1.14 V (a development copy of the conversion deck with the
kit's mismatch sections and seed 13) read x_error -0.0015 at 30 C and
-0.031 at 85 C, where the stage had read -0.070 and -0.064. Its run at
-40 C stopped at 861 us with 'timestep too small'. In the first version k
moved with chop in every read pair, so OTA1's chopped offset, several
tenths of a step in a mismatch sample, could not be told from the gain,
and the mean of a pair kept the gain times X_op - n. The second version
reads both chops at both values of k and solves them apart (section 10.6).

The table below gives the second version against the conversions of drawing
2 (section 10.7) and the conversion with sample 13, development runs of
commit 923593e with the netlists of the model runs.

.. list-table::
   :header-rows: 1

   * - Die
     - e at -40 C, 30 C, 85 C
     - Conversions, x_error at -40 C, 30 C (27 C at tt), 85 C
     - error_c
   * - tt, nominal
     - +0.0009, +0.0109, +0.0074
     - +0.0009, +0.0013, -0.0090
     - 0.094 C
   * - slow_cold, nominal
     - +0.0024, -0.0103, -0.0306
     - +0.0184, , -0.0190
     - 0.153 C
   * - fast_hot, nominal
     - +0.0060, +0.0193, +0.0197
     - -0.0002, , -0.0034
     - 0.299 C
   * - slow_cold, sample 13
     - +0.0301, -0.0393, -0.0706
     - stopped, -0.0015, -0.0312
     - 1.003 C

The second version reads within 0.016 step of the conversions at the
nominal dies at tt and slow_cold, and 0.023 high at fast_hot, 85 C. In
sample 13 it still reads 0.038 step below the conversion at 30 C. That
conversion's coarse step took n = 13 for X_op = 12.336, one step off (the
coarse lean of section 10.7), so its fine steps used k = 12 and 14, where
the stage, which takes n = round(X_op), uses 11 and 13. Each k selects
other binary groups of the array, whose mismatch then enters X
differently, so the two are not the same measurement. The cause of the
difference was not examined further.

10.7 Cs switches above Cs
-------------------------
The Cs bottom plate swings by V_BE in every phase. The side whose bottom
plate rises to ve1 at the start of ph2 draws the charge of that plate's
wire from ve1, and no k unit returns it. ve1 recovers through the 1x diode
and its 2.4 pF decoupling over microseconds, and the k units that sit on
ve1 in that ph2 carry the dip into the integrator as well, so the charge
reaches Cint1 late. X then reads low in both polarities, and most at cold,
where the diode's current is lowest and the OTA slowest. A trim at 30 C
cannot remove an error that grows toward cold, and with the X errors of
section 10.5 the model bench read 2.40 C at slow_cold against the
specification's 1.0 C (section 10.6.3).

The four Cs switches now sit in the group switches' bank right above Cs,
the NMOS right of its column gap and the PMOS left of it in a well of their
own in the NMOS row. The bottom plate keeps its track in the column gap
and a 12 um line at the channel's lower edge, 11.58 fF a side against
56.01 fF before. cline1, cline2 and the four delayed phases run up to the
switches instead, cline1 and cline2 crossed at the axis like the rails.
The cline lines are held for a whole step, so their wire draws no charge
in a phase. The reference-line bank lost the Cs switches and starts with
the rail switches, which keeps its delayed-phase lines short. The netlist
is unchanged.

The table below gives the first two drawings that were built and run,
against the drawing of section 10.5 and the schematic. The sequence bench's
step-B offset part and the coarse trial's charge error come from development
runs of int1_sequence (slow_cold, -40 C, 1.14 V) and int1_coarse (tt, -37.7
C, 1.32 V, mode 1). The conversions are development runs of `signoff sim
signoff/glow_zoom.toml conversion` at one point each.

.. list-table::
   :header-rows: 1

   * - Drawing
     - Cs bottom-plate wire
     - Step-B offset part
     - Coarse charge error
     - x_error, slow_cold, -40 C, 1.14 V
     - x_error, tt, 27 C, 1.2 V
   * - Section 10.5
     - 56.01 fF
     - -0.432 step
     - -0.184 step
     - -0.4387
     - -0.0436
   * - 1. Switches above Cs, PMOS in the bank's PMOS row
     - 18.51 fF
     - -0.037 step
     - +0.103 step
     - -0.0363
     - -0.0036
   * - 2. PMOS beside the NMOS, Cs line at the channel's edge
     - 11.58 fF
     - +0.018 step
     - +0.141 step
     - +0.0184
     - +0.0013
   * - Schematic
     -
     - +0.035 step
     - +0.023 step
     - +0.0086
     - -0.0062

The conversions of drawings 1 and 2 ran on clean worktrees of commits
db9f86c and 9779c2c. The schematic's conversion figures are those of the
CI run of commit 55545f4, with three OTA1 load units a side, and those of
the drawing of section 10.5 come from the CI run of commit 8810de9.
Drawing 2 is the one committed.

In drawing 1 the PMOS drain and source stubs ran down the whole channel side
by side, and the Cs line lay between vssa and cline1, which left 18.51 fF.
Drawing 2 puts every Cs switch pin beside its line. Of its 11.58 fF, 5.1 fF
is the track's coupling to the k0 and guard tracks in the same gap.

The coarse trial's charge error moved the other way as the wire shrank,
from -0.184 step to +0.141 step against +0.023 on the schematic, and the
bit at -37.7 C, 0.047 step below the threshold, is now kept, which is
wrong (coarse_bit_error). The transfer's time constant late in coarse ph2
reads 1.11 us against 0.74 us on the schematic, and the reference share
+0.040 step against +0.005. The short V_BE sample of section 10.5 had
hidden that lean. n stays right at the four points whose X_op lies 0.08
below the threshold 9.5 (tt and fast_hot at 85 C).

The table below gives the 13 conversion points on drawing 2, from
`signoff sim signoff/glow_zoom.toml conversion` at each point on a clean
worktree of commit 9779c2c (development runs, up to eight simulations
sharing the machine). n is right at every point, and every x_error lies
within the specification's +-0.02 at tt and +-0.05 at the corners.

.. list-table::
   :header-rows: 1

   * - Point
     - X_op
     - x_error
     - x_error, section 10.5
     - Newton iterations
     - int1 swing
   * - tt, 27 C, 1.2 V
     - 13.510
     - +0.0013
     - -0.0436
     - 270,895
     - 31.8 mV
   * - tt, -40 C, 1.14 V
     - 20.772
     - +0.0009
     - -0.2003
     - 284,544
     - 27.9 mV
   * - tt, -40 C, 1.32 V
     - 20.770
     - +0.0040
     - -0.1971
     - 278,609
     - 33.2 mV
   * - tt, 85 C, 1.14 V
     - 9.420
     - -0.0090
     - -0.0129
     - 271,949
     - 55.9 mV
   * - tt, 85 C, 1.32 V
     - 9.423
     - -0.0107
     - -0.0141
     - 275,856
     - 53.8 mV
   * - slow_cold, -40 C, 1.14 V
     - 20.821
     - +0.0184
     - -0.4387
     - 280,357
     - 54.0 mV
   * - slow_cold, -40 C, 1.32 V
     - 20.819
     - +0.0289
     - -0.4321
     - 291,719
     - 32.1 mV
   * - slow_cold, 85 C, 1.14 V
     - 9.477
     - -0.0190
     - -0.0102
     - 265,162
     - 41.6 mV
   * - slow_cold, 85 C, 1.32 V
     - 9.480
     - -0.0265
     - -0.0070
     - 266,512
     - 42.3 mV
   * - fast_hot, -40 C, 1.14 V
     - 20.805
     - -0.0002
     - -0.0559
     - 290,156
     - 28.4 mV
   * - fast_hot, -40 C, 1.32 V
     - 20.803
     - +0.0004
     - -0.0558
     - 291,280
     - 29.3 mV
   * - fast_hot, 85 C, 1.14 V
     - 9.419
     - -0.0034
     - -0.0083
     - 282,445
     - 50.9 mV
   * - fast_hot, 85 C, 1.32 V
     - 9.422
     - -0.0054
     - -0.0088
     - 283,855
     - 49.2 mV

10.7.1 Temperature error of the three drawings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The temperature_error row was run on each drawing with the model bench of
section 10.6 (second version, commit 923593e). Drawing 1 ran all 60 samples
(`signoff sim signoff/glow_zoom.toml model --samples 20` on a worktree of
commit 923593e with drawing 1's script). Drawings 2 and 3 ran the nominal
die at slow_cold and the samples named in the table, each through
model/model_bench.py on the header and netlist that signoff wrote for that
sample (development runs). The 60-sample run of drawing 2, the one
committed, is the clean-clone CI run of commit e008f2f: 0.049 C to
1.0035 C, sample 13 at slow_cold the only die outside 1.0 C, and the loop
model alone, without int1's X error, at most 0.710 C (slow_cold, sample 7).
The clean-clone CI run of commit 195ec2d, with the vcm diode's second tap
(section 10.4) and an extraction that differs from drawing 2's by 2.6 aF
between vcm and vssa, gave no figure for the row. The int1 stage of
slow_cold sample 8 stopped with 'timestep too small' at 85.0 us with step
limits of 100 ns and 20 ns and at 7.2 us with 500 ns. The other 59 dies
read 0.049 C to 0.962 C (slow_cold, sample 12), sample 13 at slow_cold
0.953 C, and the loop model alone again at most 0.710 C. The stage's
figure for one die thus moves by some 0.05 C with the simulator's steps.

.. list-table::
   :header-rows: 1

   * - Drawing
     - Cs bottom-plate wire
     - slow_cold, nominal
     - slow_cold, sample 10
     - slow_cold, sample 13
   * - 1
     - 18.51 fF
     - 
     - 1.033 C
     - 0.772 C
   * - 2
     - 11.58 fF
     - 0.153 C
     - 0.719 C
     - 1.003 C
   * - 3
     - 10.50 fF
     - 0.201 C
     - 
     - 1.005 C

Drawing 1 read 1.033 C at slow_cold sample 10 and at most 0.777 C in its
other 59 samples. Less wire on the Cs bottom plate moves int1's X error at
-40 C up against 30 C, by about 0.013 step at slow_cold from drawing 1 to
drawing 2. That helps a die whose front end reads cold at -40 C (sample 13,
-1.03 C there with drawing 2) and hurts one that reads warm (sample 10,
whose loop alone reads +0.71 C at -40 C). No drawing of the Cs switches
meets the row on both samples, so temperature_error is listed in
signoff/pending with the committed drawing's figure. Drawing 3 took the Cs
bottom plate's track to the lane beside the next unit in its column gap,
so that only the k0 track runs beside it (array_ratio 0.087 %), and was
not committed. What is left lies in the mismatch samples' X error, which
the Cs bottom plate's wiring does not set.

The six lines and their runs add about 200 fF of wiring, so int1.wiring_fF
reads 2,660 fF against the project's goal of 2,500 fF (section 10.2). The
goal gives way to the specification's rows here, and its miss is listed in
signoff/pending. The area is 37,697 um2 with the vcm diode's second tap
(section 10.4).

11. Crossed corners
===================

The locked corners pair slow MOS with slow passives when cold and fast MOS
with fast passives when hot. The crossings below stay inside the
specification's supply and temperature ranges, with vddd equal to vdd, and
where a crossing names no passives they follow the MOS corner. Each block's
shortest bench was run once at each crossing by `make crossed`, outside CI,
from the configurations crossed/crossed.toml and crossed/locked_corners.toml.
No conversion, mismatch sample or extracted netlist was run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - res, cap, hbt
     - Temperature
     - vdd
   * - ss_bcs_cold_low
     - ss
     - bcs
     - -40 C
     - 1.14 V
   * - ss_bcs_cold_high
     - ss
     - bcs
     - -40 C
     - 1.32 V
   * - ff_wcs_hot_low
     - ff
     - wcs
     - 85 C
     - 1.14 V
   * - ff_bcs_hot_low
     - ff
     - bcs
     - 85 C
     - 1.14 V
   * - ss_wcs_hot_low
     - ss
     - wcs
     - 85 C
     - 1.14 V
   * - ff_bcs_cold_high
     - ff
     - bcs
     - -40 C
     - 1.32 V

11.1 Comparator and clock benches
---------------------------------
Two short decks were added for the blocks that had no bench of their own.
Both run clkgen from a 100 kHz clock with 1 ns edges through 1 kOhm, with
the blocks of the top level on its phases, so the phases carry their real
loads. The controller's outputs are held at zero (idle).
comparator_decision feeds y1 through 1 MOhm from a source that swaps
between +2 mV and -2 mV early in each ph2, holds y2 flat, and judges the
decisions at 15 us and 25 us, each taken after the opposite one. bs is read
at the rise of clk_ctl, and the decision time runs from the fall of ph1db,
which fires the latch, until the latch outputs have split by half the
supply and bs no longer changes. clkgen_timing measures two cycles of the
whole top level and keeps the worse one.

The limits of these rows come from the timing plan of the architecture
(section 3), as set out in the table below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason
   * - comparator_sign
     - 0 wrong decisions
     - a decision of either sign at 2 mV on y1
   * - comparator_decision_time
     - at most 200 ns
     - clk_ctl takes bs at least 200 ns after the strobe
   * - clkgen_ph1_timer, clkgen_ph2_timer
     - at least 0.5 us
     - the precharge pulse of about 0.5 us
   * - clkgen_gap_ph2_ph1, clkgen_gap_ph1_ph2
     - at least 0 ns, at half of vddd
     - the 5 ns to 30 ns of the plan belonged to the starved stage, which
       the gate-delay phases replaced (section 5.4)
   * - clkgen_ph1_left
     - at least 4 us
     - kb changes at clk_ctl while ph1 has at least 4 us left

11.2 Results
------------
The table below gives every figure of the run of `make crossed` (folders
build/crossed/crossings and build/crossed/locked), on the schematics of
commit 01396e8 with ptat_gen's start-up pull-down returned to va, as in
the working tree at the time.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_bcs_cold_low
     - ss_bcs_cold_high
     - ff_wcs_hot_low
     - ff_bcs_hot_low
     - ss_wcs_hot_low
     - ff_bcs_cold_high
   * - ota1_dc_gain
     - >= 60 dB
     - 69.60
     - 70.08
     - 64.31
     - 61.42
     - 64.16
     - 69.84
   * - ota1_phase_margin
     - >= 60 deg
     - 85.60
     - 85.18
     - 85.24
     - 84.61
     - 87.38
     - 84.50
   * - ota2_phase_margin
     - >= 60 deg
     - 73.88
     - 73.64
     - 76.17
     - 75.66
     - 74.59
     - 73.29
   * - ptat_loop_phase_margin
     - >= 45 deg
     - 68.33
     - 67.75
     - 61.54
     - 70.67
     - 63.39
     - 66.27
   * - ptat_startup
     - <= 500 us
     - 22.30
     - 19.89
     - 24.41
     - 19.15
     - 26.15
     - 22.15
   * - comparator_sign
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator_decision_time
     - <= 200 ns
     - 2.17
     - 1.45
     - 1.44
     - 1.45
     - 2.26
     - 1.12
   * - clkgen_ph1_timer
     - >= 0.5 us
     - 1.112
     - 1.195
     - 0.964
     - 0.514
     - 1.042
     - 1.076
   * - clkgen_ph2_timer
     - >= 0.5 us
     - 1.111
     - 1.193
     - 0.969
     - 0.516
     - 1.049
     - 1.074
   * - clkgen_gap_ph2_ph1
     - >= 0 ns
     - 0.185
     - 0.130
     - 0.118
     - 0.118
     - 0.192
     - 0.087
   * - clkgen_gap_ph1_ph2
     - >= 0 ns
     - 0.200
     - 0.140
     - 0.127
     - 0.127
     - 0.207
     - 0.093
   * - clkgen_ph1_left
     - >= 4 us
     - 3.884 (missed)
     - 3.801 (missed)
     - 4.032
     - 4.484
     - 3.951 (missed)
     - 3.921 (missed)

The same run gave the two new benches at the locked corners as follows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - comparator_sign
     - 0
     - 0
     - 0
     - 0
   * - comparator_decision_time
     - <= 200 ns
     - 1.62
     - 2.16
     - 1.18
   * - clkgen_ph1_timer
     - >= 0.5 us
     - 1.060
     - 2.169
     - 0.562
   * - clkgen_ph2_timer
     - >= 0.5 us
     - 1.062
     - 2.165
     - 0.563
   * - clkgen_gap_ph2_ph1
     - >= 0 ns
     - 0.135
     - 0.185
     - 0.094
   * - clkgen_gap_ph1_ph2
     - >= 0 ns
     - 0.146
     - 0.200
     - 0.100
   * - clkgen_ph1_left
     - >= 4 us
     - 3.936 (missed)
     - 2.818 (missed)
     - 4.437

Every row of the specification's benches holds at every crossing, the
closest being the OTA1 gain of 61.42 dB at ff_bcs_hot_low, the fast hot
corner at the low supply. An earlier run of the same four benches on the
committed ptat_gen (build/crossed/first) also met them, with the PTAT loop
at 59.9 deg at ff_wcs_hot_low as its lowest margin.

clkgen_ph1_left fails at tt, at slow_cold and at four of the six crossings,
down to 2.818 us at slow_cold (design review, T3). The ph1 timer discharges
55 fF from vddd with a mirrored 25 nA PTAT sink and lasts about 1.06 us at
tt, so with a 5 us ph1 the plan's 4 us is missed at typical already. It
grows where the sink current falls (cold, slow MOS, wcs passives) and with
vddd, from which the ramp starts. The fast hot crossing ff_bcs_hot_low
brings both timers down to 0.514 us, above the plan's 0.5 us but under the
0.6 us floor of section 5.3. The comparator decided correctly at 2 mV of
either sign everywhere, within 2.3 ns. A development copy of the deck with
+-0.2 mV on y1 read bs = 1 for both signs at tt and at slow_cold, the lean
of section 3.3, which shows that the bench counts a wrong decision.

`make crossed` was run again with the comparator of section 9.4, and with
the comparator and clock benches at steps of at most 2 ns, because the
first attempt with that comparator stopped at the first ph1 trip at
ss_bcs_cold_high and ff_wcs_hot_low (section 7.15). Every row gave the same
verdict as above. With the larger summing units the ota1 phase margins
read 85.4 deg to 87.8 deg and the ota2 phase margins 77.4 deg to 80.5 deg,
and the clock rows moved by less than 1 ns. The comparator decided correctly
everywhere, and its decision times, the worse of the two signs, are given
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - comparator_decision_time
   * - ss_bcs_cold_low
     - 43.60 ns
   * - ss_bcs_cold_high
     - 34.74 ns
   * - ff_wcs_hot_low
     - 54.35 ns
   * - ff_bcs_hot_low
     - 55.05 ns
   * - ss_wcs_hot_low
     - 60.72 ns
   * - ff_bcs_cold_high
     - 33.15 ns
   * - tt
     - 44.67 ns
   * - slow_cold
     - 43.60 ns
   * - fast_hot
     - 48.82 ns

11.3 Crossings of the repaired netlists
---------------------------------------
`make crossed`'s benches were run again on the repaired netlists of commit
f8855bb (three-unit core, OTA1 repair, Cl floating in every ph2, coarse
wipe, the comparator's output latch and the decision bench at +-0.4 mV and
+-0.8 mV), in development runs of the two configurations with their
benches split over two calls. Every specification row held at the six
crossings, and the comparator decided all eight inputs correctly
everywhere. Only the project's clkgen_ph1_left row failed, as before, at
four crossings and at slow_cold (finding T3, listed in signoff/pending).
The table below gives the figures at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota1 gain
     - ota1 margin
     - f_cross
     - ota2 margin
     - ptat margin
     - start-up
     - decision
     - ph1 left
   * - ss_bcs_cold_low
     - 70.1 dB
     - 82.7 deg
     - 233 kHz
     - 78.1 deg
     - 68.3 deg
     - 22.3 us
     - 45.0 ns
     - 3.88 us
   * - ss_bcs_cold_high
     - 70.4 dB
     - 82.6 deg
     - 234 kHz
     - 77.9 deg
     - 67.8 deg
     - 19.9 us
     - 35.8 ns
     - 3.80 us
   * - ff_wcs_hot_low
     - 64.1 dB
     - 82.5 deg
     - 177 kHz
     - 80.5 deg
     - 61.5 deg
     - 24.5 us
     - 57.8 ns
     - 4.03 us
   * - ff_bcs_hot_low
     - 62.4 dB
     - 80.9 deg
     - 277 kHz
     - 79.8 deg
     - 70.7 deg
     - 19.2 us
     - 57.9 ns
     - 4.48 us
   * - ss_wcs_hot_low
     - 65.0 dB
     - 87.2 deg
     - 176 kHz
     - 79.1 deg
     - 63.4 deg
     - 26.2 us
     - 64.1 ns
     - 3.95 us
   * - ff_bcs_cold_high
     - 70.4 dB
     - 81.5 deg
     - 245 kHz
     - 77.4 deg
     - 66.3 deg
     - 22.2 us
     - 33.9 ns
     - 3.92 us

At the locked corners the decision bench read 0 wrong decisions with 45.1 ns
to 49.8 ns, and clkgen_ph1_left 3.94 us at tt, 2.82 us at slow_cold and
4.44 us at fast_hot. The timers stayed at least 0.51 us and both gaps
positive at every crossing and corner. No conversion, mismatch sample or
extracted netlist was run at the crossings.
