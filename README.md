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
                 clk ──► clkgen ──four phases, pre/run timers, control drivers       │
                            │ clk_ctl                                                │
                            ▼                                                        │
                       controller (rtl/controller.sv) ◄──────────────────────────────┘
                       SAR, k selection, polarity pair, decimation ──► n[4:0], x[15:0]
```

## 2. Results

The table below comes from one CI run of `signoff run signoff/glow_zoom.toml`
on commit 9b4048b, on schematic netlists with estimated wire loads and no
mismatch, over the corners tt (27 C, 1.2 V), slow_cold (ss, wcs passives,
-40 C, 1.14 V) and fast_hot (ff, bcs passives, 85 C, 1.32 V). Each
conversion row is run at tt alone or at the four ends of temperature and
supply at each corner, 13 points in all. The verdict of that run was
SIGNOFF OPEN (exit 0), and every row that failed is listed in `signoff/pending`.

| Row | Limit | Result | At | Status |
|---|---|---|---|---|
| n_typical | 0 steps | 0 (n = 14 for X_op = 14.190) | tt | met |
| x_typical | +-0.02 | -0.0117 (X = 14.1782) | tt | met |
| supply_current | 4.0 uA | 3.165 uA | tt | met |
| n_corners | 0 steps | 0 at the 5 points that ran to the end | 12 points | pending, 7 points stop |
| x_corners | +-0.05 | -0.0111 to -0.0008 at those 5 points | 12 points | pending, 7 points stop |
| int1_swing | 150 mV | 31.5 mV to 49.6 mV at those 5 points | 12 points | pending, 7 points stop |
| ota1_dc_gain | >= 60 dB | 63.2 dB | fast_hot | met |
| ota1_phase_margin | >= 60 deg | 84.4 deg | fast_hot | met |
| ota2_phase_margin | >= 60 deg | 73.0 deg | slow_cold | met |
| ptat_loop_phase_margin | >= 45 deg | 59.3 deg | slow_cold | met |
| ptat_startup | <= 500 us | 25.2 us | slow_cold | met |
| temperature_error, model_agreement | | not built | | pending |
| resolution (stretch) | 0.15 C rms | not built | tt | printed only |
| controller bench, reset, route, setup, hold | | not built | | pending |

Seven of the twelve corner points stopped with 'timestep too small' in
ngspice before the end of the conversion: all four at slow_cold, tt at
-40 C and 1.32 V and at 85 C and 1.32 V, and fast_hot at -40 C and 1.14 V.
The design notes (section 7.9) give what was tried. X at tt was checked
against a reltol 1e-5 reference run of the same deck, which read 0.0010
higher (design notes, section 7.10).

The conversion's cost is counted by ngspice (rusage) and printed by the
bench beside its CPU time. At tt one conversion took 344,121 Newton
iterations over 75,984 time points and 1,248 CPU s in that run. The points
that ran to the end took 279,633 to 344,121 iterations, so the goal of
300,000 is not met everywhere.
The whole CI run, with the 13 conversion points side by side, took 21
minutes on an 8-core machine.

The supply current at tt is the mean of vdda plus vddd over one conversion,
integrated as charge in the bench. The co-simulated controller draws no
current and is not counted. Each block's share below was taken from a
development run of the same deck with one supply per block, over eight fine
cycles at tt, on the netlist as it stood before the fixes of the timing
review (design review, section 3). Its total, 3.16 uA, agrees with the CI
figure. The shares are given against the design budget.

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
| benches/ | ngspice decks of the specification's rows and the conversion's measurement script |
| model/ | loop model, the model bench of the temperature error and its fitted constants |
| layout/ | the int1 layout script, its PNG renderer and the planted layout fault |
| crossed/ | configurations of the crossed corners, outside CI |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the Python code and of the controller, and the planted circuit faults |
| doc/ | design review, design notes and the int1 layout plot |
