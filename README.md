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

The figures below come from `signoff run signoff/glow_zoom.toml`, schematic
netlists with estimated wire loads, no mismatch. The run is named beside
each table.

RESULTS_TABLE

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
