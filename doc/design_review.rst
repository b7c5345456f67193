=============================
glow-zoom design review
=============================

The plan was reviewed before design work by reading it against the
requirements, working concrete cases through it, and recomputing its
budgets. A second reading of the plan added cases C1 to C4. The first cut
was then reviewed from its netlists and measured runs (R13 to R21), and the
second clock and switch timing that answers R13 was reviewed before it was
adopted (section 3). Each table keeps the fault with its failing case, its
severity, the fix, and the test or run that covers it. A run named
"pending" is listed in signoff/pending and printed by every CI run until it
exists.

1. Findings
===========

The findings are listed in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The guard capacitor sampled -dV_BE, so the SAR ended at
       floor(X - 1/2). At X_op = 14.19 it returned 13, the fine step stuck
       and X read 14.00.
     - serious
     - Cg samples +dV_BE, so trial k compares against (k - 1/2) dV_BE and
       the SAR returns round(X).
     - Controller test at X = 14.19, 14.45 and 14.55 (make
       controller-test); conversion at tt (n_typical), pending.
   * - R2
     - Step B, with the input swapped, kept the step A rule and became
       positive feedback. At X = 14.15 y1 passed 150 mV by cycle 9.
     - serious
     - Step B selects k from bs XOR pol.
     - Controller test; conversion at tt (x_typical, int1_swing),
       pending.
   * - R3
     - The 40 comparator bits were weighted in place of the 40 k values
       actually integrated, an error up to 0.074 in X.
     - serious
     - Decimation over the applied k sequence, the first-cycle k = n - 1
       followed by decisions 1 to 39; the last strobe of a step is dropped.
     - Controller test against hand-worked bitstreams; conversion at tt,
       pending.
   * - R4
     - X in 5.11 fixed point carries n - 1 when X < n, so n read from it was
       one low at slow_cold.
     - serious (verification)
     - Separate ports n[4:0] and x[15:0]; the conversion bench reads n.
     - Controller test (X = 14.55 gives n = 15 with integer field 14);
       conversion at tt, pending.
   * - R5
     - Every k unit toggled between ve1 and ve5 drew 6.6 nA from the 500 nA
       branch and moved X by +0.12.
     - serious
     - A replica branch ve5r precharges each bottom plate about to join ve5
       during pre.
     - Conversion at tt (x_typical), pending.
   * - R6
     - Mismatch of the 1:5 sources in weak inversion offsets dV_BE by a
       constant that the trim does not remove.
     - serious
     - Unit sources of 40 um2 in moderate inversion, common-centroid in
       layout.
     - temperature_error with 20 fixed-seed samples (dvbe_source_offset in
       the model bench).
   * - R7
     - All array units on the summing node made beta 0.05 to 0.10, and the
       OTA did not settle at slow_cold.
     - serious
     - OTA1 is sized for linear settling at slow_cold. The units stay on the
       summing node in ph2 after C1, so the OTA is sized for beta near 0.11.
     - The int1 sequence run in the design notes (section 4.2);
       conversion at every corner (x_corners), pending.
   * - R8
     - The AC benches had no DC point on the summing and CMFB nodes.
     - serious (verification)
     - Bench-only inductors across each Cint and from each CMFB node. The
       conversion deck needs no .ic, because the CMFB is preset while idle
       (C3).
     - ota1_ac and ota2_ac at every corner.
   * - R9
     - A delay-cell non-overlap made the whole-circuit run too slow for CI.
     - serious
     - One current-starved stage per delay; the conversion prints its CPU
       time.
     - conversion cpu_s, pending; the 6 CPU-minute budget is not met
       (design notes, section 7.4).
   * - R10
     - One analog row cannot judge three extracted rows.
     - serious (verification)
     - The layout key of int1 in the configuration makes every bench use
       the extracted cell.
     - Pending with the int1 layout.
   * - R11
     - A swing of a few mV fails the unit check as a possible missing prefix.
     - minor
     - int1_swing_mv is listed under as_printed if it stays under 5 mV.
     - Not needed: the swing at tt is tens of mV (conversion at tt).
   * - R12
     - 166 delay cells would draw 0.64 uA.
     - minor
     - Removed with R9.
     - supply_current at tt, pending.
   * - C1
     - With only the selected units on the summing node, the OTA1 offset
       charge is (1 + k) Cs Vos. Chopping every cycle locks to the
       bitstream. The behavioural loop model (model/loop_model.py) with a
       5 mV offset at X = 14.06 reads 14.034, an error of -0.026.
     - serious
     - Every k unit, Cs and Cg sit on the summing node in ph2 whether
       selected or not, and the bottom plates of unselected units are held
       at vssa, so the offset charge no longer depends on k. The same model
       then reads 14.061.
     - tests/test_loop_model.py; the int1 sequence run for settling with
       beta near 0.11; conversion at every corner, pending.
   * - C2
     - A comparator offset of 0.73 coarse step (12 mV at y1 when cold)
       moves the SAR result at X = 21.2 to n = 20, and X reads 20.90. No
       transistor run has mismatch.
     - serious
     - The comparator offset must stay under 0.3 step, about 5 mV at y1 at
       -40 C. The model bench must take the comparator's offset from its
       own simulation at each corner and sample.
     - tests/test_loop_model.py for the mechanism; temperature_error and
       comparator_offset_steps in the model bench, with the resized
       comparator (design notes, section 9.4).
   * - C3
     - The conversion bench preset the CMFB nodes by .ic, so a first
       conversion after power-up was never run.
     - serious
     - While the controller is idle (coarse and rst1 both high) int1 and
       int2 preset their CMFB capacitors through switches. The conversion
       deck has no .ic and starts from the operating point, as after
       power-up, with start taken about 20 us after reset.
     - Conversion at every corner, pending.
   * - C4
     - The start-up bench took its final current from the end of the run,
       so a generator that never started passed.
     - serious
     - The final current comes from an operating point at the same corner,
       checked to be the conducting state (dV_BE of the core within 10 %
       of kT/q ln 5); a run that is not conducting prints no figure. The
       first start-up branch did fail at slow_cold (design notes, section 1.2).
     - ptat_startup at every corner.

2. Review of the first cut
==========================

The first cut was read as netlists and its conversion deck was measured
with rusage on windows of 12 us to 40 us. Its findings and their fixes are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - A conversion cost about 600,000 Newton iterations and 3,500 CPU s at
       tt, and stopped with 'timestep too small' at all 13 points. Most
       time points sat in the starved non-overlap gaps and the timer ramps
       into weak latches.
     - serious
     - Second clock generator with kit-gate phases, two timers that end in
       a plain inverter, and no phase decode in int1 (design notes,
       section 5.4). 551 MOS devices became 447. The stops that were left
       came from a NaN solution after a failed Newton step that spanned a
       timer trip (sections 7.9 and 7.13). A charge tolerance of 1e-15 C
       made them rarer, and the deck now also measures the trip delay and
       limits the step around every trip with a bench-only source of
       breakpoints (section 7.15). All 13 points then ran to the end, at
       426,000 to 457,000 Newton iterations a point (section 7.17). The
       trips of a conversion come up to 2 % earlier than the measured one,
       so at -40 C most of them fall outside the tightest part of the
       limit, and the limit is not yet shown to cure the stops.
     - The conversion bench prints newton_iterations, timepoints,
       rejected_timepoints and cpu_s at every point, and the trip offsets
       against its step limit. A goal bounds newton_iterations at 300,000,
       pending.
   * - R14
     - X read 0.036 high at tt.
     - serious
     - The cause was the PMOS half of each top-plate switch at vcm, which
       made the V_BE path 0.27 % strong in a sequence run, worth about 0.03
       in X. The top-plate switches are NMOS alone (design notes, section
       7.12). The second cut's first conversions had also lost the first
       fine cycle to the clear of the summing nodes (section 7.7, T1, T2).
     - x_typical at tt.
   * - R15
     - supply_current counted vdda alone and followed the time grid.
     - serious (verification)
     - A bench-only integrator of vdda plus vddd gives the charge; each
       block's share comes from a development run with one supply per
       block (README).
     - supply_current at tt.
   * - R16
     - Loose options could meet x_typical by numerical error alone.
     - serious (verification)
     - Every option set in use is run against a reltol 1e-5 reference.
     - Reference runs outside CI in the design notes: at tt for the options
       before chgtol was lowered (section 7.10), and at tt and at slow_cold,
       -40 C, 1.14 V for the present deck, each reading the same X word as
       the deck (section 7.18).
   * - R17
     - 2 x 2.4 pF on ve1 and ve5 was sized against the simulator.
     - minor
     - Sized from the ve1 dip and its settling (int1, beside the devices).
     - Development runs in the design notes (section 7.11).
   * - R18
     - make typical ran five conversions.
     - minor
     - make typical runs one conversion at 27 C and 1.2 V.
     - make typical.
   * - R19
     - The comparator leans to bs = 1 below 2 mV.
     - minor
     - The comparator was resized with a starved tail and a larger latch
       (design notes, section 9.4), and its mismatch offset fell from up to
       1.46 to 0.26 coarse steps. The coarse decision at tt, -40 C, 1.32 V
       that the lean was thought to cause did not change with it (section
       7.17), so its cause is open.
     - temperature_error and its comparator_offset_steps in the model bench;
       n_corners, pending.
   * - R20
     - At reltol 1e-3 an operating point was 0.43 mV off and moved X_op by
       0.25.
     - serious
     - The conversion deck takes X_op from an .op at reltol 1e-6, and the
       model bench sweeps the front end over temperature at reltol 1e-6.
     - x_typical and x_corners; temperature_error.
   * - R21
     - The front end alone leaves 0.55 C of the 1.0 C budget at fast_hot,
       from a V_BE shift with ff MOS when hot.
     - serious (risk)
     - The start-up pull-down leaked 4.8 nA out of pbias at ff and 85 C. Its
       source now sits on va, and the nominal front end leaves 0.17 C at
       fast_hot after the trim (design notes, section 9.1).
     - temperature_error at fast_hot (front_end_error_c).

3. Review of the second timing
==============================

The second clock and switch timing (design notes, section 5.4) was given,
with the specification and the plan, to a reviewer who had no part in it,
before the conversion rows were judged on it. The reviewer worked cases
through copies of the conversion deck at tt, slow_cold and fast_hot. The
findings are listed below, with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - clr = late AND rst1 was high for 13 ns at the clk_ctl after the first
       fine cycle, until the controller dropped rst1, and wiped that cycle's
       charge. With T1 and T2 removed X read 14.220 for X_op = 14.190 at tt.
     - serious
     - The controller drops rst1 and rst2 on the falling clk_ctl edge in a
       fine step, at the end of ph1 (rtl/controller.sv).
     - x_typical at tt; make controller-test.
   * - T2
     - late, taken from clk_ctl, fell only after ph2 had started, so the
       clear and the offset storage held the summing nodes at vcm while the
       bottom plates moved.
     - serious
     - late is ph1 AND the ph1 timer's output (design notes, section 7.7).
     - x_typical at tt.
   * - T3
     - clk_ctl comes 1.06 us (tt), 2.2 us (slow_cold) and 0.54 us
       (fast_hot) after ph1d, which leaves 2.8 us of ph1 at slow_cold, not
       the 4 us of the plan.
     - serious
     - Not changed. A kb change in ph1 moves no bottom plate. Whether chop,
       clear and offset storage settle in the 2.8 us left at slow_cold is
       judged by the conversion there. A shorter timer would cut the
       precharge, which is 83 % to 96 % complete 1 us into pre at
       slow_cold.
     - x_corners at slow_cold, pending.
   * - T4
     - The transient still stopped with 'timestep too small' at slow_cold
       and tt, on clk edges and at the ph1 timer's end.
     - serious
     - Steps of at most 50 ns and 10 aF on every node (design notes,
       section 7.9).
     - The conversion rows at the 13 points.
   * - T5
     - run stayed high through the gap, so the rails met ve5 for up to
       1.9 fC an edge before pre connected ve5r.
     - minor
     - run is (done1 AND ph1d) OR (done2 AND ph2d) and pre its complement,
       so linehi sits on ve5r in every gap.
     - x_typical at tt.
   * - T6
     - A rail transmission gate at 0.6 V to 0.74 V turns off at the very
       start of its gate edge, and the top-plate NMOS at 0.42 V only part
       way down, so the bottom plates let go 47 ps to 93 ps before the top
       plates at the end of ph2.
     - minor
     - The switch decode moved into clkgen with sized drivers (design
       notes, section 5.5). At slow_cold, -40 C, 1.14 V the top-plate gate
       now crosses half of vddd 463 ps before ph2d starts to fall on the
       schematic int1 and 937 ps before it on the extracted one, and the
       bottom plates move 50 mV 1.4 ns and 2.6 ns after it. The end of ph1
       keeps 642 ps and 1,091 ps.
     - Development copies of int1_sequence at slow_cold, -40 C, 1.14 V,
       cycles 2 to 8, on the schematic and the extracted int1; x_corners.
   * - T7
     - The two timers draw 216 nA at tt, about 1 pC a crossing in the kit
       inverter after the long one, so the clock generator takes 0.36 uA
       against its 0.25 uA line.
     - minor
     - Not changed. supply_current at tt is 3.2 uA against 4.0 uA.
     - supply_current at tt.
   * - T8
     - At slow_cold 30 % to 61 % of the share is outstanding when the latch
       fires, because the share gates' NMOS never turns on at 0.7 V and
       1.14 V.
     - minor
     - Not changed. No wrong decision was seen at inputs of 13 mV and more.
     - n_corners at slow_cold, pending; the comparator offset in the model
       bench, pending.
   * - T9
     - int2's bottom plates have no DC path with clk high, and the operating
       point sets them by junction leakage (0.49 V to 0.76 V).
     - minor
     - Not changed. The first ph1 sets them from y1, and a tie to int2's vcm
       would pull common-mode charge from that node every cycle.
     - The conversion's operating point at every corner.

The reviewer did not check the chopper's make-before-break, the end of a
conversion, the pol change in mid-ph1, mismatch, or whole conversions at
slow_cold and fast_hot.

4. Review of the corners work
=============================

The corner misses of the resized comparator's CI run were reviewed from the
netlists, benches and layout script, and measured with short benches, an
extraction of the drawn int1 and development conversions with the clock
period doubled. The findings below are each tied to the run that now covers
them. L1 belongs to the redrawn int1, which follows the corner repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - OTA1's loop crossed unity at 82 kHz at slow_cold, -40 C, so ph2 held
       2.6 time constants, and X read +0.055 and +0.066 high there. With the
       clock period doubled the error fell to +0.002.
     - serious
     - OTA1's pair and NMOS cascodes doubled in width at the same current,
       and Cl left floating in fine steps, so that its 216 fF no longer
       loads y1 in ph2 (design notes, section 4.7). f_cross is 139 kHz at
       slow_cold and 203 kHz at tt.
     - ota1_f_cross (at least 127 kHz at every corner); int1_sequence at
       slow_cold and tt at 10 us and 20 us (design notes, section 4.11);
       x_corners.
   * - V2
     - The coarse decision at tt, -40 C, 1.32 V kept the trial for X_op 0.051
       step below its threshold, so n read 22 for X_op = 21.449.
     - serious
     - Each coarse trial is wiped before its offset storage, because the
       storage started from twice the previous trial's result (design notes,
       section 4.9). The output latch no longer favours bs = 1 (section 3.5),
       and the guard is 6 um by 2.975 um for Cg/Cs = 0.5002 (section 3.6).
     - coarse_bit_error on the search beside the fifth trial's threshold;
       comparator_decisions at +-0.4 mV and +-0.8 mV; n_corners.
   * - V3
     - The polarity change at the start of step B kicked ve1 by about 21 fC
       with 2.8 us of ph1 left at slow_cold, and ve1 was 0.71 mV off at the
       first sample of step B.
     - minor
     - The controller sets pol at the edge that starts step A's last cycle,
       whose charge reaches only the dropped last decision (design notes,
       section 4.10). ve1 is within 0.08 mV at every point run.
     - int1_sequence with the step-B cycles; make controller-test.
   * - V4
     - The StrongARM decides in about 45 ns, so the conversion keeps chgtol
       at 1e-15 C, which costs 29 % more Newton iterations.
     - serious (cost)
     - Not met after three rounds of 32 sizings. The fastest that held the
       offset at slow_cold and tt decides within 4.6 ns but reads 0.374
       step at fast_hot against 0.3 (design notes, sections 3.7 to 3.12).
       The deck runs at the default 1e-14 C all the same, with three
       step-limit corners in each decision (section 7.22).
     - comparator_decision (decision_ns printed, no row); conversion_cost
       and conversion_cost_typical at every point; comparator_speed,
       pending.
   * - L1
     - The drawn int1 is a channel-routed strip of 123,924 um2 with 7,862 fF
       of wiring, and a conversion on its extraction read x_error -0.508 at
       tt.
     - serious
     - Redrawn as a floorplan: a P half and its mirror, the array with
       column straps and its switches on its edge, the OTA and choppers
       mirrored on the axis, lines only as long as their pins and runs, and
       the switch decode moved into clkgen (design notes, sections 5.5 and
       10). 36,221 um2 and 2,464 fF, and the array's per-unit capacitances
       within 0.086 % of Cs.
     - int1.toml: DRC, LVS, the area and wiring goals and the array_ratio,
       array_cross_coupling and array_pn_wiring rows. glow_zoom.toml: every
       bench on the extracted int1, among them the 13 conversion points.
   * - M1
     - The front end alone took 0.941 C of the 1.0 C temperature budget at
       slow_cold, because each npn13G2 instance carries its own emitter-area
       spread.
     - serious (margin)
     - Three npn13G2 units for each core branch (design notes, section 9.5).
       The loop model's worst die reads 0.710 C without int1's X error.
     - temperature_error and front_end_error_c at three corners with 20
       samples.

5. Review of the corner repairs
===============================

The repaired netlists (three npn13G2 units a core branch, the coarse wipe,
Cl floating in fine steps, OTA1's wider pair and cascodes, the comparator's
new output latch and the early polarity change) were given, with the
specification and the plan, to a reviewer who had no part in them, before
the conversions were run on them. The reviewer read the netlists, the
controller and the benches at commit 12cfc7b, and ran short benches of its
own. No whole conversion, mismatch sample or extracted netlist was run in
the review. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - int1_sequence at slow_cold, -40 C, 1.14 V, 10 us: the k = n + 1
       cycles still had 0.037 to 0.041 step to transfer at the end of ph2
       with a time constant of 1.21 us, the k = n - 1 cycles 0.001 to 0.004
       step with 0.80 us to 0.86 us. Step B's offset part read +0.037 step,
       and the polarity pair does not remove it. At a 20 us period it read
       -0.0003 step, and a shorter precharge timer left it unchanged, so it
       is settling within ph2 that depends on k. ota1_ac does not see it:
       f_cross stays 139 kHz over 0 mV to 150 mV of output.
     - serious
     - Not changed yet. The sequence bench split the cycles' charge: the
       k units' kick on ve5r at each phase start and ve1's slow recovery
       from its net charge run the same way in the k = n + 1 cycles, while
       OTA1's loop is the same for both k (design notes, section 4.13). A
       smaller ve1 decoupling with wider group, rail and line switches read
       +0.012 step on a development copy (section 4.14), not committed.
     - x_corners at slow_cold, -40 C, 1.14 V; a row on the sequence
       bench's offset part, pending (sequence_offset).
   * - S2
     - The Newton iterations of a conversion miss 300,000 even at the
       default charge tolerance: the 200 us windows of design notes,
       section 3.8 scale the CI counts of 426,205 to 457,455 at 1e-15 C to
       306,000 to 352,000 at 1e-14 C.
     - serious (cost)
     - The comparator was not changed (V4). The deck runs at 1e-14 C with
       step-limit corners 20 ns apart at the trips and in each decision,
       steps of up to 100 ns and xtrtol 10, which takes a conversion to
       0.616 times the iterations of the CI run at 1e-15 C at three points
       (design notes, section 7.22).
     - conversion_cost and conversion_cost_typical at every point.
   * - S3
     - The repairs' recorded figures (design notes, sections 3.5, 3.8 and
       4.6 to 4.11) came from netlists before the three-unit core, which
       moved X_op at slow_cold, -40 C, 1.14 V from 21.500 to 20.821, and
       every case's distance to a coarse threshold with it.
     - minor (verification)
     - The coarse row's temperatures were moved to the new X_op (20.453
       and 20.535 at tt, 1.32 V), and the sequence bench was rerun on the
       merged netlist by the reviewer (step B's offset part +0.0365 against
       +0.037 before).
     - coarse_bit_error; the conversion rows at the 13 points.

The reviewer found sound: the controller's early pol (cycle 39's charge
reaches only the dropped decision, and k of cycle 39 still uses the old
polarity), the coarse-to-fine handover and the clamp of n + 1, the wipe's
gate order in coarse ph1, the floating Cl's switches, the output latch
(both sides low in reset, no static current, bs held to the end of ph1),
OTA1's gain and f_cross over +-150 mV at slow_cold and fast_hot (fast_hot
keeps 2.4 dB over the 60 dB limit), and ve5 against ve5r at the operating
point. It did not check whole conversions, mismatch, the extracted int1,
the sequence bench at fast_hot or at slow_cold 1.32 V on the merged
netlist, int2's own settling, or the mechanism of S1.


6. Review of the redrawn int1
=============================

The redrawn int1 was given to a reviewer who had no part in the layout,
before any conversion ran on its extraction. The reviewer read the script,
the netlist and the measurement script at commit 6967cb4, built the layout,
ran `signoff extract` and `signoff run signoff/int1.toml --only
drc,lvs,pex,spec`, and compared the extracted capacitances net by net with
scripts of its own. It ran no simulation, so every kick below in mV is a
hand estimate from the extracted capacitances at 1.2 V on a 55 fF Cs. The
layout changed after the review. The figures in the Fix column come from
the reviewer's scripts run again on the extraction of commit 6e1269b, a
development run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The input chopper was drawn as one row of transmission gates, and gp
       coupled 0.31 fF to chop and 0.47 fF to chopb where gn coupled 1.76 fF
       and 1.06 fF, 1.04 fC a chop edge of residual offset (18.9 mV on Cs).
     - serious
     - The OTA, its choppers and its bias are mirrored into the two halves,
       with the crossed chopper switches ending on runs across the axis
       (design notes, section 10). gp and gn now couple 1.633 fF to chop and
       0.320 fF to chopb each.
     - The per-net comparison of P with mirrored N; x_typical and x_corners
       on the extracted int1.
   * - R2
     - y1p coupled 14.50 fF to cmfb and y1n 3.60 fF, and y1n 11.02 fF to vbn
       against 0.21 fF on y1p, because the chopper bus paired bias lines of
       one side with output lines of the other.
     - serious
     - As R1. y1p and y1n now couple 2.90 fF and 2.89 fF to cmfb and 0.32 fF
       each to vbn.
     - As R1; int1_swing at 12 points.
   * - R3
     - The OTA rows were not mirrored: gp coupled 11.99 fF to tail and gn
       0.45 fF, gn 10.03 fF to d1p, and outp and outn carried 55.3 fF and
       64.0 fF.
     - serious
     - As R1. gp and gn now couple 0.52 fF each to tail and 2.37 fF each to
       their own d1, and outp and outn carry 25.6 fF and 25.7 fF.
     - As R1.
   * - R4
     - Bias lines ran beside clocks: vcm beside clr (9.51 fF), vcmo beside
       clrn (9.23 fF), vbn beside tsum (2.93 fF) and idle (2.05 fF).
     - minor
     - The mirrored banks and a spacer after vbn in the side bank: vcm and
       clr 0.29 fF, vcmo and clrn 0.12 fF, vbn and tsum 0.98 fF. vbn and
       idle read 3.27 fF, which moves vbn only where a conversion starts.
     - x_corners and int1_swing on the extracted int1.
   * - R5
     - sump beside the ph2b run (1.45 fF a side, common), the two top-plate
       buses 10.87 fF apart, sump and sumn 11.13 fF, sump and intp 24.3 fF
       (11 % on Cint1's 220 fF).
     - minor
     - sump and sumn now 0.03 fF, sump and intp 5.35 fF (2.4 %). The buses
       are unchanged at 10.87 fF, and sump beside ph2b 1.59 fF a side, equal
       on both sides.
     - As R1.
   * - R6
     - In the runs, railp lay beside guardb (6.09 fF against 0.08 fF for
       railn), 7.2 fC a guard edge on the rails.
     - minor
     - The runs' order puts the rails beside vssa and the lines: the guard
       edge now puts 0.004 fC of difference on the rails. railn beside line1
       (13.77 fF) against railp beside line5 (5.27 fF) remains, in the
       reference-line bank, between driven nets.
     - int1_sequence and x_corners on the extracted int1.
   * - R7
     - The guard's match relies on its wire, which does not scale with the
       MIM corners: about -0.15 % and +0.11 % against Cs at cap_wcs and
       cap_bcs, where the array_ratio row is read at typical only. The
       script's comment named a Metal4 shield over the column-gap tracks
       that is not drawn.
     - note
     - Not changed. Cg/Cs stays within 0.001 of 0.5 at those corners
       (design notes, section 10.1). The comment now says what is drawn.
     - array_ratio at typical; x_corners.
   * - R8
     - Area at 96 % and wiring at 99.8 % of their budgets, and the wire on
       the decode's lines above the estimates that sized their drivers.
     - minor
     - 36,221 um2 and 2,464 fF now. The drivers' comments and the design
       notes (section 5.5) give the extracted loads, 17 fF to 55 fF, at most
       15 fF above the estimates, and no driver changed.
     - The area and wiring goals of int1.toml; int1_sequence at slow_cold,
       -40 C, 1.14 V on the extracted int1 for the edge order.
   * - R9
     - Six floating metal pieces at the lower ends of the rhigh segments,
       up to 8.7 fF to vssa.
     - note
     - Not changed. They carry no signal.
     - none
   * - R10
     - array_pn_wiring compares each net's total only, and could not see R1
       to R3.
     - note
     - Not changed. The mirror makes each P net's neighbours those of its N
       net, which the comparison above read net by net.
     - The per-net comparison of P with mirrored N, a development run.
   * - R11
     - Seen in conversions after the review: 56 fF of Cs bottom-plate wire
       left ve1 late in ph2, and X read 0.44 low at slow_cold.
     - serious
     - Cs switches drawn above Cs, 11.6 fF of wire (design notes, 10.7).
     - x_corners, temperature_error.

The reviewer found sound: the array's per-unit ratios, the absence of any
coupling from a bottom plate onto the other side's top plate, the P/N match
of the array's wiring, wells and taps (every NMOS within 17.5 um of a ptap
and every PMOS within 16.4 um of an ntap), and the ve1 decoupling capacitor
over the reference-line PMOS, whose grounded plate shields them.

