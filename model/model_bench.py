# ----------------------------------------------------------------------------
# model_bench.py  Temperature error of one die through the loop model
# ----------------------------------------------------------------------------
"""Command bench of the temperature_error row, run in $SIGNOFF_DIR."""

import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_model as model  # noqa: E402

KIT = "ihp-sg13g2"
CONSTANTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "trim_constants.toml")
CONSTANT_NAMES = ["alpha", "a", "b", "c2"]
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19

# -40 C to 85 C in 5 C steps, 30 C among them
T_START, T_STOP, T_STEP = -40, 85, 5
TEMPS = np.arange(T_START, T_STOP + T_STEP, T_STEP, dtype=float)

# common modes at the comparator inputs, int1 and int2 outputs
Y1_CM = 0.67
Y2_CM = 0.60

# bisection of the comparator's flip point, at both ends and the trim point
COMPARATOR_TEMPS = [T_START, 30, T_STOP]
SEARCH_MV = 100.0
SEARCH_STEPS = 14

# A trial near the flip point now and then stops with 'timestep too small'
# at a phase edge, and a failed measure would then steer the search. The
# whole search is run again with a shorter step limit, and only a clean run
# counts. The starved latch resolves over tens of ns near its flip point, and
# one fast_hot sample needed 10 ns.
COMPARATOR_STEPS = ["50n", "20n", "10n"]

FRONT_END_COLUMNS = ["temp-sweep", "v(ve1)", "v(ve5)", "i1", "i5"]


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
FRONT_END_DECK = """\
* model: ptat_gen and bipolar_core over temperature
.include {header}
.include {netlist}

vdd    vdda 0 {{vdd}}
xptat  vdda 0 pbias pbias ptat_gen
xcore  vdda 0 pbias ve1 ve5 ve5r bipolar_core

* wire loads as at the top level
cw_pbias pbias 0 50f
cw_ve1   ve1   0 30f
cw_ve5   ve5   0 30f
cw_ve5r  ve5r  0 30f

* The operating point converges only from near the conducting state at
* slow_cold, as in the conversion deck.
.nodeset v(pbias)={{vdd - 0.4}} v(xptat.va)=0.65 v(xptat.vb)=0.65 v(ve1)=0.65

* X needs dV_BE to about 40 uV, so the nodes are solved to 1e-6.
.options reltol=1e-6

.control
save v(ve1) v(ve5) {saved}
dc temp {start} {stop} {step}
let i1 = {i1}
let i5 = {i5}
set wr_singlescale
set wr_vecnames
wrdata front_end.txt v(ve1) v(ve5) i1 i5
.endc
.end
"""

COMPARATOR_DECK = """\
* model: comparator flip point at y1 with the real phase sequence
.include {header}
.include {netlist}

vdda   vdda 0 {{vdd}}

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* ph2 (clk high) tracks, ph1 shares, the latch fires on ph1d. 1 ns of
* non-overlap and 0.5 ns edges through 1 kOhm, near the kit gates of clkgen.
* Edges of 0.2 ns stopped a fast_hot sample with 'timestep too small'.
.param tp = 10u
.param th = 5u
vph2   ph2_src   0 pulse({{vddd}} 0 {{th}} 0.5n 0.5n {{th - 1.5n}} {{tp}})
vph2b  ph2b_src  0 pulse(0 {{vddd}} {{th}} 0.5n 0.5n {{th - 1.5n}} {{tp}})
vph1   ph1_src   0 pulse(0 {{vddd}} {{th + 1n}} 0.5n 0.5n {{th - 4n}} {{tp}})
vph1b  ph1b_src  0 pulse({{vddd}} 0 {{th + 1n}} 0.5n 0.5n {{th - 4n}} {{tp}})
vph1db ph1db_src 0 pulse({{vddd}} 0 {{th + 1.2n}} 0.5n 0.5n {{th - 4n}} {{tp}})
rph2   ph2_src   ph2   1k
rph2b  ph2b_src  ph2b  1k
rph1   ph1_src   ph1   1k
rph1b  ph1b_src  ph1b  1k
rph1db ph1db_src ph1db 1k
cw_ph1   ph1   0 30f
cw_ph1b  ph1b  0 30f
cw_ph2   ph2   0 30f
cw_ph2b  ph2b  0 30f
cw_ph1db ph1db 0 30f

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* int1 and int2 outputs in feedback, about 1 MOhm with their loads
.param dy = 0
vy1p   y1p_src 0 {{{y1_cm} + dy/2}}
vy1n   y1n_src 0 {{{y1_cm} - dy/2}}
vy2    y2_src  0 {y2_cm}
ry1p   y1p_src y1p 1meg
ry1n   y1n_src y1n 1meg
ry2p   y2_src  y2p 1meg
ry2n   y2_src  y2n 1meg
cy1p   y1p 0 220f
cy1n   y1n 0 220f
cy2p   y2p 0 110f
cy2n   y2n 0 110f

xcmp   vdda 0 y1p y1n y2p y2n ph1 ph1b ph2 ph2b ph1db bs comparator
cw_bs  bs 0 5f

* 10 aF on every node, as in the conversion deck. Near the flip point the
* latch resolves slowly, and without it a tt sample stopped at the ph2 edge.
.options method=gear reltol=1e-4 cshunt=1e-17

.control
* The decision of the second cycle is read in its ph1, once the first has
* set the latch's history. Both ends of the search are checked first. The
* temperature is set after each reset, which puts back the header's.
foreach tc {temps}
  set low = -{search}m
  set high = {search}m
  foreach dy $low $high
    alterparam dy = $dy
    reset
    option temp=$tc
    tran 10n 19u 0 {tmax}
    meas tran bs_end find v(bs) at=19u
    let edge = bs_end
    echo "comparator_end_v = $tc $&edge"
  end
  repeat {steps}
    let mid = ($low + $high)/2
    set mid = $&mid
    alterparam dy = $mid
    reset
    option temp=$tc
    tran 10n 19u 0 {tmax}
    meas tran bs_end find v(bs) at=19u
    let one = bs_end gt v(vdda)[0]/2
    if one
      set high = $mid
    else
      set low = $mid
    end
  end
  let flip = ($low + $high)/2*1e3
  echo "comparator_flip_mv = $tc $&flip"
end
.endc
.end
"""


def front_end_deck(header, netlist):
    sources = ["xm1"], ["xm5a", "xm5b", "xm5c", "xm5d", "xm5e"]
    ids = lambda name: f"@n.xcore.{name}.nsg13_lv_pmos[ids]"
    return FRONT_END_DECK.format(
        header=header, netlist=netlist,
        saved=" ".join(ids(name) for name in sources[0] + sources[1]),
        i1=" + ".join(ids(name) for name in sources[0]),
        i5=" + ".join(ids(name) for name in sources[1]),
        start=T_START, stop=T_STOP, step=T_STEP)


def comparator_deck(header, netlist, tmax=COMPARATOR_STEPS[0]):
    return COMPARATOR_DECK.format(header=header, netlist=netlist, y1_cm=Y1_CM, y2_cm=Y2_CM,
                                  temps=" ".join(str(t) for t in COMPARATOR_TEMPS),
                                  search=SEARCH_MV, steps=SEARCH_STEPS, tmax=tmax)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_front_end(path):
    """Temperatures, V_BE of 1x and 5x, and the 1x and 5x source currents."""
    with open(path) as handle:
        header = handle.readline().split()
        if header != FRONT_END_COLUMNS:
            raise MeasurementError(f"{path}: columns {header} are not {FRONT_END_COLUMNS}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from error
    if data.shape != (TEMPS.size, len(FRONT_END_COLUMNS)):
        raise MeasurementError(f"{path}: table has shape {data.shape}, not {TEMPS.size} temperatures")
    if not np.allclose(data[:, 0], TEMPS):
        raise MeasurementError(f"{path}: temperatures {data[:, 0]} are not the sweep's")
    return {name: data[:, i] for i, name in enumerate(["temp", "ve1", "ve5", "i1", "i5"])}


def read_flip(text):
    """Comparator flip point at y1 (V) at each of COMPARATOR_TEMPS."""
    number = r"([-+0-9.eE]+)"
    ends = re.findall(rf"^comparator_end_v = {number} {number}\s*$", text, flags=re.M)
    flips = re.findall(rf"^comparator_flip_mv = {number} {number}\s*$", text, flags=re.M)
    temps = [float(t) for t in COMPARATOR_TEMPS]
    if [float(t) for t, _ in ends] != [t for t in temps for _ in range(2)] or \
            [float(t) for t, _ in flips] != temps:
        raise MeasurementError(f"comparator log: {len(ends)} end decisions and {len(flips)} flip "
                               f"points, not two and one at each of {temps} C")
    for t, (low, high) in zip(temps, zip(ends[0::2], ends[1::2])):
        if not float(high[1]) - float(low[1]) > 0.5:
            raise MeasurementError(f"at {t:g} C the comparator gives {float(low[1]):.3g} V at "
                                   f"-{SEARCH_MV:g} mV and {float(high[1]):.3g} V at +{SEARCH_MV:g} mV, "
                                   f"so its flip point is outside the search")
    return np.array(temps), 1e-3 * np.array([float(value) for _, value in flips])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def load_constants(path=CONSTANTS):
    """alpha, A, B and c2 of the nominal die, as fit_trim.py wrote them."""
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise MeasurementError(f"{path}: {error}") from error
    if data.get("generator") != "model/fit_trim.py":
        raise MeasurementError(f"{path}: not written by model/fit_trim.py")
    constants = {}
    for name in CONSTANT_NAMES:
        value = data.get(name)
        if not isinstance(value, float):
            raise MeasurementError(f"{path}: {name} is {value!r}, not a number")
        constants[name] = value
    return constants


def front_end_ratio(table):
    """X_op = V_BE/dV_BE at every temperature, and dV_BE."""
    dv = table["ve5"] - table["ve1"]
    if np.any(table["ve1"] <= 0) or np.any(dv <= 0):
        raise MeasurementError("the core is not biased at every temperature")
    # The conducting state: dV_BE within half of kT/q ln 5. The npn13G2
    # area mismatch alone (10 % a device) spreads it by about 9 % rms.
    ideal = BOLTZMANN_OVER_Q * (table["temp"] + 273.15) * np.log(5)
    if np.any(np.abs(dv / ideal - 1) > 0.5):
        raise MeasurementError("dV_BE is not within half of kT/q ln 5 at every temperature")
    return table["ve1"] / dv, dv


def source_offset(table, t=model.TRIM_C):
    """dV_BE offset (V) of the 1:5 sources at t, V_T ln(I5 / 5 I1)."""
    index = int(np.argmin(np.abs(table["temp"] - t)))
    if table["i1"][index] <= 0 or table["i5"][index] <= 0:
        raise MeasurementError("a core source carries no current")
    v_t = BOLTZMANN_OVER_Q * (table["temp"][index] + 273.15)
    return v_t * np.log(table["i5"][index] / (5 * table["i1"][index]))


def comparator_offset(temps, flip):
    """Comparator offset at y1 (V) over the sweep, from its flip points."""
    flip_temps, flips = flip
    return -np.interp(temps, flip_temps, flips)


def adc(x, dv, vcmp):
    """X of the loop model at each temperature, with the comparator offset."""
    return np.array([model.conversion(xi, dv=dvi, vcmp=vi)[1] for xi, dvi, vi in zip(x, dv, vcmp)])


def errors(temps, x, constants):
    """Error over temperature (C) after the trim at 30 C, and the trimmed alpha."""
    index = int(np.argmin(np.abs(temps - model.TRIM_C)))
    if temps[index] != model.TRIM_C:
        raise MeasurementError(f"no X at the trim temperature {model.TRIM_C} C")
    alpha = model.trim_alpha(x[index], constants["a"], constants["b"], constants["c2"])
    return model.temperature(x, alpha, constants["a"], constants["b"], constants["c2"]) - temps, alpha


def worst(values):
    return float(np.max(np.abs(values)))


def figures(table, flip, constants):
    x_op, dv = front_end_ratio(table)
    temps = table["temp"]
    vcmp = comparator_offset(temps, flip)
    x = adc(x_op, dv, vcmp)
    trim_index = int(np.argmin(np.abs(temps - model.TRIM_C)))

    error, alpha = errors(temps, x, constants)
    front_end, _ = errors(temps, x_op, constants)
    untrimmed = model.temperature(x, constants["alpha"], constants["a"], constants["b"],
                                  constants["c2"]) - temps
    steps = np.abs(model.coarse_offset(vcmp, dv=dv))
    return {
        "error_c": worst(error),
        "front_end_error_c": worst(front_end),
        "pretrim_error_c": worst(untrimmed),
        "alpha_trimmed": alpha,
        "x_op_30c": float(x_op[trim_index]),
        "comparator_offset_mv": 1e3 * float(vcmp[trim_index]),
        "comparator_offset_steps": float(np.max(steps)),
        "dvbe_source_offset_mv": 1e3 * source_offset(table),
    }, np.column_stack([temps, x_op, x, error, 1e3 * vcmp])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def simulate(folder, name, deck):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, PDK=KIT)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, name + ".log")) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^\s*Error\b|simulation\(s\) aborted|timestep too small", text,
                                                flags=re.M | re.I):
        raise MeasurementError(f"{name}: ngspice failed (exit {result.returncode}), see {name}.log")
    return text


def comparator_search(folder, header, netlist):
    """Flip points from the first clean comparator run, and the runs it took."""
    for run, tmax in enumerate(COMPARATOR_STEPS, start=1):
        try:
            return read_flip(simulate(folder, "comparator", comparator_deck(header, netlist, tmax))), run
        except MeasurementError as error:
            failed = error
            for suffix in (".sp", ".log"):
                os.replace(os.path.join(folder, "comparator" + suffix),
                           os.path.join(folder, f"comparator_failed_{tmax}{suffix}"))
    raise failed


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model_bench: {error.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        # the kit's OSDI models are loaded from its .spiceinit
        spiceinit = os.path.join(os.environ["PDK_ROOT"], KIT, "libs.tech", "ngspice", ".spiceinit")
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
        with open(os.path.join(folder, ".spiceinit"), "a") as handle:
            handle.write("\nset num_threads=1\n")

        simulate(folder, "front_end", front_end_deck(header, netlist))
        table = read_front_end(os.path.join(folder, "front_end.txt"))
        flip, runs = comparator_search(folder, header, netlist)

        constants = load_constants()
        values, rows = figures(table, flip, constants)
        values["comparator_runs"] = runs
    except (OSError, KeyError, ValueError, MeasurementError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    np.savetxt(os.path.join(folder, "model.txt"), rows, fmt="%.6f",
               header="temp_c x_op x_model error_c comparator_offset_mv", comments="")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
