# glow-zoom

glow-zoom is a BJT temperature-to-digital converter IP for a passive RFID
sensor tag on IHP SG13G2. Two diode-connected npn13G2 transistors biased 1:5
give V_BE and dV_BE, and a zoom ADC converts X = V_BE/dV_BE: a 5-bit SAR
coarse step finds n = round(X), then a second-order incremental delta-sigma
fine step of 40 cycles chooses k = n - 1 or n + 1 in every cycle. The fine
step runs twice, the second time with the input polarity swapped, and the
two results are averaged, 85 cycles of 10 us in all. V_BE is sampled on Cs
and -dV_BE on k Cs in the same phase (same-phase sampling), so one cycle
integrates 2 Cs (V_BE - k dV_BE) and the first integrator is a low-swing
telescopic OTA. The target is an inaccuracy within +-1.0 C from -40 C to
85 C after a one-point trim, at 4 uA from a 1.14 V to 1.32 V supply.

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

The table below comes from one clean-clone run of `.ci/run` on commit
55545f4, which ran `signoff run` on `signoff/glow_zoom.toml` (SIGNOFF OPEN,
exit 0) and on `signoff/int1.toml` (SIGNOFF PASS). In glow_zoom.toml every block is
simulated from its schematic with estimated wire loads and no mismatch,
over the corners tt (27 C, 1.2 V), slow_cold (ss, wcs passives, -40 C,
1.14 V) and fast_hot (ff, bcs passives, 85 C, 1.32 V). Each conversion row
is run at tt alone or at the four ends of temperature and supply at each
corner, 13 points in all. temperature_error comes from the model bench,
which runs the front end and the comparator on transistors with 20
fixed-seed mismatch samples a corner through the loop model. The int1 row
of int1.toml is on its extracted layout. Every row that failed is listed in
`signoff/pending`. The column "From" says whether a figure comes from the
schematic, the extracted layout or the model.

| Row | Limit | Result | At | From | Status |
|---|---|---|---|---|---|
| n_typical | 0 steps | 0 (n = 14 for X_op = 13.510) | tt | schematic | met |
| x_typical | +-0.02 | -0.0062 (X = 13.5034, X_op = 13.510) | tt | schematic | met |
| supply_current | 4.0 uA | 3.212 uA | tt | schematic | met |
| n_corners | 0 steps | 0 at every point | 12 points | schematic | met |
| x_corners | +-0.05 | -0.0146 to +0.0166 | 12 points | schematic | met |
| int1_swing | 150 mV | 38.5 mV to 73.2 mV | 12 points | schematic | met |
| ota1_dc_gain | >= 60 dB | 62.6 dB | fast_hot | schematic | met |
| ota1_dc_gain, int1.toml | >= 60 dB | 63.2 dB | fast_hot | extracted | met |
| ota1_phase_margin | >= 60 deg | 81.0 deg | fast_hot | schematic | met |
| ota2_phase_margin | >= 60 deg | 77.5 deg | slow_cold | schematic | met |
| ptat_loop_phase_margin | >= 45 deg | 59.3 deg | slow_cold | schematic | met |
| ptat_startup | <= 500 us | 32.0 us | slow_cold | schematic | met |
| temperature_error | 1.0 C | 0.710 C (slow_cold, sample 7) | 3 corners x 20 | model | met |
| model_agreement | +-0.02 | not built | tt | | pending |
| resolution (stretch) | 0.15 C rms | not built | tt | | printed only |
| controller bench, reset, route, setup, hold | | not built | | | pending |
| ota1_f_cross (project) | >= 127 kHz | 139.4 kHz | slow_cold | schematic | met |
| comparator_decisions (project) | 0 wrong | 0 wrong | 3 corners | schematic | met |
| coarse_bit_error (project) | 0 wrong | 0 wrong | tt, 1.32 V, -37.7 C and -38.3 C | schematic | met |
| conversion_cost (project) | 300,000 | 259,120 to 276,582 | 12 points | schematic | met |
| conversion_cost_typical (project) | 300,000 | 267,345 | tt | schematic | met |

All 13 conversion points ran to the end, with n_error 0 at every point.
X_op is 13.51 at tt and 20.77 to 20.82 at -40 C. x_error lies within
-0.0146 to +0.0166 at the 12 corner points (design notes, section 7.22),
where the slow_cold points at -40 C read +0.055 and +0.066 before the
repairs of the corners. OTA1 crosses unity at 139 kHz at slow_cold, about
four time constants in ph2 (section 4.7), Cl floats in every ph2, each
coarse trial is wiped before its offset storage (section 4.9), and pol
changes one cycle ahead of step B (section 4.10). The sequence bench still
reads a fine-step offset of +0.037 to +0.045 step at slow_cold, -40 C
(design review, S1), so x_corners has less margin there than the
conversions show, and that figure is listed in `signoff/pending`. Its cause
is the k units' kick on ve5r and ve1's slow recovery (section 4.13). The
drawn int1 is clean in DRC and LVS and covers 125,806 um2. The conversion
benches still simulate its schematic.

The conversion's cost is counted by ngspice (rusage) and printed by the
bench beside its CPU time. The 12 corner points took 259,120 to
276,582 Newton iterations each and tt 267,345, the trip-delay run
included, so conversion_cost and
conversion_cost_typical are met. The deck runs at the default charge
tolerance of 1e-14 C, with step-limit corners 20 ns apart at the timer
trips and in each decision, steps of up to 100 ns and xtrtol 10
(section 7.22). Against references at reltol 1e-5 it read the same X at
tt and 0.0015 lower at slow_cold, -40 C, 1.14 V. The comparator still takes
about 45 ns to decide, because three rounds of sizings found none within
5 ns that held its offset at every corner (design review, V4), and that is
listed. Each point took 1,675 s to 1,861 s of CPU with eight runs
sharing the cores, and the CI run took 67 min 55 s on 8 cores, against the 30
minutes aimed at, which is listed too.

The supply current at tt is the mean of vdda plus vddd over one conversion,
integrated as charge in the bench. The co-simulated controller draws no
current and is not counted. Each block's share below was taken from a
development run of the same deck with one supply per block, over eight fine
cycles at tt, on the netlist as it stood before the fixes of the timing
review (design review, section 3), with the comparator before the resize.
Its total, 3.16 uA, agreed with the CI figure then. The resized comparator
drew about 30 nA more, and the repairs of the corners left the total at
3.202 uA at chgtol 1e-15 C (3.212 uA in the run above, 0.3 % high at
1e-14 C, section 7.22). The shares are given against the design budget.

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
then `signoff run` on `signoff/glow_zoom.toml` and on `signoff/int1.toml`, and
prints `signoff/pending`. `.ci/run` prints the time that took.

Other targets, outside CI:

| Target | What it does |
|---|---|
| `make layout` | draws int1 into build/gds/int1.gds with the kit's PCells |
| `make layout-png` | renders doc/int1_layout.png from that GDS |
| `make layout-caps` | extracts int1 and prints the sampling array's per-unit capacitances, cross coupling and P/N wiring |
| `make signoff-int1` | DRC, LVS, extraction and the ota1_dc_gain row of the drawn int1 |
| `make model-constants` | fits A, B and the second-order term to the nominal tt die and writes model/trim_constants.toml |
| `make crossed` | each block's shortest bench at the crossed corners (design notes, section 11) |

`signoff/int1.toml` simulates the extracted int1 with the blocks around it in
ota1_ac (bias, reference and next stage) included as schematics through its
`[spice]` section, because only int1 is drawn. `signoff/glow_zoom.toml` does
not name int1's layout yet, so its benches still simulate the schematic int1
(see `signoff/pending`).

## 4. Files

The table below lists where each part lives.

| Path | Content |
|---|---|
| spice/ | one hand-written subcircuit per block; glow_zoom.spice wires them |
| rtl/ | controller and its d_cosim wrapper |
| benches/ | ngspice decks of the specification's rows and of the project's own (sequence, coarse trial, comparator decisions), and the conversion's measurement script |
| model/ | loop model, the model bench of the temperature error and its fitted constants |
| layout/ | the int1 layout script, its PNG renderer, the array's capacitance measurement and the planted layout fault |
| crossed/ | configurations of the crossed corners, outside CI |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the Python code and of the controller, and the planted circuit faults |
| doc/ | design review, design notes and the int1 layout plot |
