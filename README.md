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
                 clk ──► clkgen ──ph1 ph2 pre strobe, switch drivers                 │
                            │ clk_ctl                                                │
                            ▼                                                        │
                       controller (rtl/controller.sv) ◄──────────────────────────────┘
                       SAR, k selection, polarity pair, decimation ──► n[4:0], x[15:0]
```

## 2. Results

The table below comes from one CI run of `signoff run signoff/glow_zoom.toml`
on commit f39b1aa, on schematic netlists with estimated wire loads and no
mismatch, over the corners tt (27 C, 1.2 V), slow_cold (ss, -40 C, 1.14 V)
and fast_hot (ff, 85 C, 1.32 V). The verdict of that run was SIGNOFF OPEN:
every row that failed is listed in `signoff/pending`.

| Row | Limit | Worst | At | Status |
|---|---|---|---|---|
| n_typical, conversion | 0 steps | not measured | tt | pending |
| x_typical, conversion | +-0.02 | not measured | tt | pending |
| n_corners, x_corners, int1_swing | 0 steps, +-0.05, 150 mV | not measured | 12 points | pending |
| supply_current | 4.0 uA | not measured | tt | pending |
| ota1_dc_gain | >= 60 dB | 63.2 dB | fast_hot | met |
| ota1_phase_margin | >= 60 deg | 84.5 deg | fast_hot | met |
| ota2_phase_margin | >= 60 deg | 73.0 deg | slow_cold | met |
| ptat_loop_phase_margin | >= 45 deg | 59.3 deg | slow_cold | met |
| ptat_startup | <= 500 us | 25.2 us | slow_cold | met |
| temperature_error, model_agreement, resolution | | not built | | pending |
| controller bench, reset, route, setup, hold | | not built | | pending |

The whole-circuit conversion does not run to its end yet. In that CI run
every one of the 13 conversion points stopped with 'timestep too small' in
ngspice, between 5 us and 281 us into the 880 us transient, so no conversion
figure, and no CPU time of a conversion, exists yet. The design notes
(section 7.3) list what was tried. A development copy of the bench with
reltol 1e-4 did run to the end at tt, in 2125 s of CPU, outside sign-off:
n = 14 for X_op = 14.1907 (n_error 0), X = 14.2271 (x_error +0.036, outside
the specification's +-0.02), int1 swing 49.9 mV and supply current 2.91 uA
(design notes, section 7.5).

The static supply current at the operating point, with the controller idle,
was taken from a development run with one supply per block at tt. It is
given against the design budget, and it is not the specification's figure,
which is the mean over a conversion.

| Block | vdda at tt, idle | Budget |
|---|---|---|
| ptat_gen | 0.32 uA | 0.35 uA |
| bipolar_core and replica, 11 units | 1.10 uA | 1.10 uA |
| int1 | 1.03 uA | 1.10 uA |
| int2 | 0.36 uA | 0.40 uA |
| comparator and clkgen | 0.06 uA | 0.25 uA |
| Total | 2.87 uA | 3.20 uA |

The controller test (`make controller-test`, Icarus Verilog) runs the coarse
step and both fine steps against a behavioural loop and passes all five
cases, among them X = 14.19, 14.45 and 14.55, which read back as 14.1904,
14.4487 and 14.5513.

## 3. Use

The project needs `signoff`, the sign-off command installed on this machine,
besides ngspice 45, Verilator, Icarus Verilog, Yosys and the IHP SG13G2 kit
under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off.
Rows not met yet, and parts of the specification not built yet, are listed
in `signoff/pending`, and CI prints that list.

One conversion at the typical corner, printing n, X, X_op and the supply
current:

    make typical

The tests, the same command that CI runs:

    make check

`make check` builds the controller's co-simulation library, runs the tests of
the Python measurement code and of the controller, then `signoff run` on
`signoff/glow_zoom.toml`, and prints `signoff/pending`.

## 4. Files

The table below lists where each part lives.

| Path | Content |
|---|---|
| spice/ | one hand-written subcircuit per block; glow_zoom.spice wires them |
| rtl/ | controller and its d_cosim wrapper |
| benches/ | ngspice decks of the specification's rows and the conversion's measurement script |
| model/ | behavioural loop model used to choose a1, a2 and c |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the Python code and of the controller |
| doc/ | design review and design notes |
