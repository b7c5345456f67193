# glow-zoom

glow-zoom is a BJT temperature-to-digital converter IP for a passive RFID
sensor tag on IHP SG13G2. Two diode-connected npn13G2 transistors biased 1:5
give V_BE and dV_BE, and a zoom ADC converts X = V_BE/dV_BE: a 5-bit SAR
coarse step finds n, the integer nearest X, then a second-order
incremental delta-sigma fine step of 40 cycles chooses k = n - 1 or n + 1
in every cycle. The fine step runs twice, the second time with the input
polarity swapped, and the two results are averaged, 85 cycles of 10 us in
all. V_BE is sampled on Cs and -dV_BE on k Cs in the same phase (same-phase
sampling), so one cycle integrates 2 Cs (V_BE - k dV_BE) and the first
integrator is a low-swing telescopic OTA. The target is an inaccuracy
within +-1.0 C from -40 C to 85 C after a one-point trim, at 4 uA from a
1.14 V to 1.32 V supply.

## 1. Block diagram

```
                 pbias
   ptat_gen ──────┬───────────────┬──────────────┬─────────────┐
   (dV_BE/R loop) │               │              │             │
                  ▼               ▼              ▼             ▼
            bipolar_core ──ve1,ve5,ve5r──► int1 ──y1──► int2 ──y2──► comparator ──bs──┐
            (1x, 5x, 5x replica)          (Cs, k Cs, Cg,        (y2 + 2 y1,        │
                                           telescopic OTA)        StrongARM)         │
                                             ▲   ▲                                   │
                 clk ──► clkgen ──four phases, pre/run timers, switch decode         │
                            │ clk_ctl                                                │
                            ▼                                                        │
                       controller (rtl/controller.sv) ◄──────────────────────────────┘
                       SAR, k selection, polarity pair, decimation ──► n[4:0], x[15:0]
```

## 2. Results

In `signoff/glow_zoom.toml` int1 is simulated from its extracted layout and
every other block from its schematic with estimated wire loads between the
blocks, with no mismatch, over the corners tt (27 C, 1.2 V), slow_cold (ss,
wcs passives, -40 C, 1.14 V) and fast_hot (ff, bcs passives, 85 C, 1.32 V).
Each conversion row is run at tt alone or at the four ends of temperature
and supply at each corner, 13 points in all. temperature_error comes from
the model bench, which runs the front end and the comparator on
transistors with 20 fixed-seed mismatch samples a corner through the loop
model, and adds int1's X error, measured at -40 C, 30 C and 85 C on the
whole analog path with the extracted int1 (design notes, section 10.6).
Every row that fails is listed in `signoff/pending`. The column "From" says
whether a figure comes from the schematic, the extracted layout or the
model.

Every figure in the table is that of the clean-clone CI run of commit
195ec2d (`.ci/run`), whose int1 is the drawing committed (design notes,
sections 10.4 and 10.7). n is correct when it equals round(X_op), or either neighbour
where X_op lies within 0.05 of a half step, since the fine step absorbs a
one-step coarse error. The loop model alone, without int1's X error, reads
at most 0.710 C (slow_cold, sample 7) in the same run.

| Row | Limit | Result | At | From | Status |
|---|---|---|---|---|---|
| n_typical | 0 steps | 0 (n = 14 for X_op = 13.510) | tt | extracted int1 | met |
| x_typical | +-0.02 | +0.0013 (X = 13.511, X_op = 13.510) | tt | extracted int1 | met |
| supply_current | 4.0 uA | 3.503 uA | tt | extracted int1 | met |
| n_corners | 0 steps | 0 at every point | 12 points | extracted int1 | met |
| x_corners | +-0.05 | -0.0265 to +0.0289 | 12 points | extracted int1 | met |
| int1_swing | 150 mV | 27.9 mV to 55.9 mV | 12 points | extracted int1 | met |
| ota1_dc_gain | >= 60 dB | 65.8 dB | fast_hot | extracted int1 | met |
| ota1_dc_gain, int1.toml | >= 60 dB | 65.8 dB | fast_hot | extracted int1 | met |
| ota1_phase_margin | >= 60 deg | 82.8 deg | fast_hot | extracted int1 | met |
| ota2_phase_margin | >= 60 deg | 77.5 deg | slow_cold | schematic | met |
| ptat_loop_phase_margin | >= 45 deg | 59.3 deg | slow_cold | schematic | met |
| ptat_startup | <= 500 us | 32.0 us (ptat_gen with bipolar_core and 20 fF of wire as its only load) | slow_cold | schematic | met |
| temperature_error | 1.0 C | no figure (slow_cold sample 8 gave none; the other 59 dies 0.049 C to 0.962 C) | 3 corners x 20 | model, extracted int1 | not measured, pending |
| model_agreement | +-0.02 | not built | tt | | pending |
| resolution (stretch) | 0.15 C rms | not built | tt | | printed only |
| controller bench, reset, route, setup, hold | | not built | | | pending |
| ota1_f_cross (project) | >= 127 kHz | 143.3 kHz | slow_cold | extracted int1 | met |
| comparator_decisions (project) | 0 wrong | 0 wrong | 3 corners | extracted int1 | met |
| coarse_bit_error (project) | 0 wrong | 1 wrong at -37.7 C | tt, 1.32 V, -37.7 C and -38.3 C | extracted int1 | missed, pending |
| conversion_cost (project) | 300,000 | 264,684 to 290,975 | 12 points | extracted int1 | met |
| conversion_cost_typical (project) | 300,000 | 274,271 | tt | extracted int1 | met |
| int1 area, int1.toml goal | 40,000 um2 | 37,697 um2 | | layout | met |
| int1 wiring, int1.toml goal | 2,500 fF | 2,660 fF | | extracted int1 | missed, pending |
| array_ratio (project, int1.toml) | 0.1 % | 0.086 % | | extracted int1 | met |
| array_cross_coupling (project, int1.toml) | 0.1 % | 0 | | extracted int1 | met |
| array_pn_wiring (project, int1.toml) | 10 % | 1.6 % | | extracted int1 | met |

All 13 conversion points ran to the end on the extracted int1, with n right
and X within its limits at every point. The Cs bottom plate's switches sit
right above Cs, so that the plate carries 11.6 fF of wire a side. The
charge of a longer wire is drawn from ve1 at the start of ph2, and no k
unit returns it, so it reached the integrator late and left X low at cold
(design notes, sections 10.5 to 10.7). The coarse trial beside its
threshold leans 0.14 step toward keeping the trial at tt, -37.7 C, 1.32 V,
and keeps the wrong bit there, which the fine step absorbs (n and X are
right at every conversion point). It is listed.

With int1's X error in the model, the row has no figure in this run. The
int1 stage of slow_cold sample 8 stopped with 'timestep too small' at each
of its three step limits, so that die gave no value, and the row is listed.
The other 59 dies read 0.049 C to 0.962 C (slow_cold, sample 12). In the CI
run of commit e008f2f, whose extraction differed only by 2.6 aF between vcm
and vssa, slow_cold sample 13 read 1.0035 C, and it reads 0.953 C here, so
the int1 stage's figure moves by some 0.05 C with the simulator's time
steps. Less wire on the Cs bottom plate moves the cold X error up, which
helps dies whose front end reads cold at -40 C and hurts those that read
warm, and none of three drawings of the Cs switches met the row on every die
(design notes, section 10.7.1).

The ptat_startup bench loads ptat_gen with bipolar_core and 20 fF of wire
alone. In glow_zoom pbias also drives int1, int2 and clkgen, and no bench
times the start-up of the PTAT current under that load, so the row's
figure is not the wake-up time of the whole IP.

int1 is drawn as a floorplan of a P half and its mirror (design notes,
section 10; design review, L1). It covers 37,697 um2 with 2,660 fF of
wiring, and its extraction holds 1,387 capacitors between nets. The wiring
is 160 fF over the project's goal, because cline1, cline2 and the four
delayed phases now run up to the Cs switches, and that miss is listed. The
array's top-to-bottom capacitance per unit agrees within 0.086 % between Cs,
every group and the guard, no bottom plate couples onto the other side's top
plate, and the P and N wiring agree within 1.6 %. No part of its N+ active
outside NWell lies farther than 12.430 um from a substrate tie, against the
20 um of the kit's latch-up rule LU.b (`make layout-ties` in the same CI
run). The kit's deck, which signoff runs, tests that rule only on whole
shapes, so CI measures it with layout/tie_distance.py. OTA1 runs on four
load units a side, so that its loop still crosses 127 kHz at slow_cold with
the drawn wiring. The switch decode sits in clkgen (design notes, section
5.5).

The conversion's cost is counted by ngspice (rusage) and printed by the
bench beside its CPU time. The 12 corner points took 264,684 to 290,975
Newton iterations each and tt 274,271, so conversion_cost and
conversion_cost_typical are met. The deck runs at the default charge
tolerance of 1e-14 C, with step-limit corners 20 ns apart at the timer
trips and in each decision, steps of up to 100 ns and xtrtol 10 (section
7.22). The comparator still takes about 45 ns to decide (design review,
V4), and that is listed. In the CI run of commit 195ec2d each point took
927 s to 1,254 s of CPU with up to eight simulations sharing the cores (and
two development simulations beside them in the first 20 minutes), the
model bench's int1 stage took 40,807 to 51,727 Newton iterations and 111 s
to 320 s of CPU in each of its 59 clean runs, and the whole run took
59 min 45 s on 8 cores, against the 30 minutes aimed at, which is listed.

The supply current at tt is the mean of vdda plus vddd over one conversion,
integrated as charge in the bench. The co-simulated controller draws no
current and is not counted. Each block's share below was taken from a
development run of the same deck with one supply per block, over eight fine
cycles at tt, on the netlist as it stood before the fixes of the timing
review (design review, section 3), with the comparator before the resize.
Its total, 3.16 uA, agreed with the CI figure then. The resized comparator
drew about 30 nA more, and the repairs of the corners left the total at
3.202 uA at chgtol 1e-15 C (3.212 uA at 1e-14 C, section 7.22), on the
schematic int1. OTA1's fourth load units and the drawn int1 bring the total
to 3.503 uA in the run above. The shares are given against the design
budget.

| Block | Current at tt | Budget |
|---|---|---|
| ptat_gen | 0.32 uA | 0.35 uA |
| bipolar_core and its replica, 11 units | 1.10 uA | 1.10 uA |
| int1 (vdda 1.026, vddd 0.005) | 1.03 uA | 1.10 uA |
| int2 (vdda 0.368, vddd 0.001) | 0.37 uA | 0.40 uA |
| comparator, clkgen and control drivers (vdda 0.036, vddd 0.306) | 0.34 uA | 0.25 uA |
| Total | 3.16 uA | 3.20 uA |

The clock generator's share is over its budget line, almost all of it on
vddd, while the total stays within the design target and the
specification's 4.0 uA.

## 3. Use

The project needs `signoff`, the sign-off command installed on this machine,
besides ngspice 45, Verilator, Icarus Verilog, Yosys and the IHP SG13G2 kit
under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.
Rows not met yet, and parts of the specification not built yet, are listed
in `signoff/pending`, and CI prints that list.

One conversion at 27 C and 1.2 V, printing n, X, X_op, the supply current
and the cost counts (Newton iterations, time points, CPU seconds):

    make typical

The tests, the same command that CI runs:

    make check

`make check` builds the controller's co-simulation library and the int1
layout, runs the tests of the Python measurement code and of the controller,
then `signoff run` on `signoff/glow_zoom.toml` and on `signoff/int1.toml`,
measures the distance of int1's N+ active from its substrate ties, and
prints `signoff/pending`. `.ci/run` prints the time that took.

Other targets, outside CI:

| Target | What it does |
|---|---|
| `make layout` | draws int1 into build/gds/int1.gds with the kit's PCells |
| `make layout-png` | renders doc/int1_layout.png from that GDS |
| `make layout-caps` | extracts int1 and prints the sampling array's per-unit capacitances, cross coupling and P/N wiring |
| `make signoff-int1` | DRC, LVS, extraction, the budgets and the rows of the drawn int1 |
| `make model-constants` | fits A, B and the second-order term to the nominal tt die and writes model/trim_constants.toml |
| `make crossed` | each block's shortest bench at the crossed corners (design notes, section 11) |

`signoff/int1.toml` signs off the drawn int1 alone: DRC, LVS, its area and
wiring budgets, the array's per-unit capacitances and the OTA's gain on the
extraction, with the blocks around it in ota1_ac (bias, reference and next
stage) included as schematics through its `[spice]` section.
`signoff/glow_zoom.toml` names int1's layout too, so all its benches
simulate the extracted int1.

## 4. Files

The table below lists where each part lives.

| Path | Content |
|---|---|
| spice/ | one hand-written subcircuit per block; glow_zoom.spice wires them |
| rtl/ | controller and its d_cosim wrapper |
| benches/ | ngspice decks of the specification's rows and of the project's own (sequence, coarse trial, comparator decisions), and the conversion's measurement script |
| model/ | loop model, the model bench of the temperature error and its fitted constants |
| layout/ | the int1 layout script, its PNG renderer, the array's capacitance and substrate-tie distance measurements and the planted layout fault |
| crossed/ | configurations of the crossed corners, outside CI |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the Python code and of the controller, and the planted circuit faults |
| doc/ | design review, design notes and the int1 layout plot |
