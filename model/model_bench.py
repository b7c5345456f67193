# ----------------------------------------------------------------------------
# model_bench.py  Temperature error of one die through the loop model
# ----------------------------------------------------------------------------
"""Command bench of the temperature_error row, run in $SIGNOFF_DIR."""

import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_model as model  # noqa: E402

KIT = "ihp-sg13g2"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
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

# int1 on the whole analog path, at both ends and the trim point
INT1_TEMPS = [T_START, model.TRIM_C, T_STOP]
INT1_PERIOD_US = 10.0
INT1_TOP = "spice/glow_zoom.spice"
INT1_OPTIONS = "method=gear reltol=5e-3 xtrtol=10 cshunt=1e-17"
INT1_STEP = "500n"

# The first trip of each timer is read in a run of its own, which ends this
# long after the ph2 edge, past the latest trip (2.56 us in a slow_cold
# sample at -40 C)
INT1_TRIP_WINDOW_US = 3.2
INT1_TRIP_STEP = "100n"

# Now and then a mismatch sample stops with 'timestep too small' at an
# npn13G2, in the trip run or the sequence. The stage is then run again
# with shorter step limits in both, and only a clean run counts. Pairs are
# the sequence's limit and the trip run's.
INT1_RETRY_STEPS = [("100n", "50n"), ("20n", "20n")]

# Fine cycles of the int1 stage: pol, clear, whether the cycle is read and
# k - n. Three cycles take the circuit from the operating point toward its
# cycling state, five are read with pol 0, pol is set one cycle ahead of its
# step as the controller does, and four are read with pol 1. chop follows
# the controller and toggles every cycle, while k holds for two, so that
# OTA1's chopped offset, the gain and the charge carried from the cycle
# before can each be told from the offset of a cycle's charge.
INT1_CYCLES = [
    # pol  clear  read   k
    (0,    True,  False, -1),
    (0,    False, False, +1),
    (0,    False, False, -1),
    (0,    False, True,  +1),
    (0,    False, True,  -1),
    (0,    False, True,  -1),
    (0,    False, True,  +1),
    (0,    False, True,  +1),
    (1,    False, False, -1),
    (1,    True,  True,  -1),
    (1,    False, True,  -1),
    (1,    False, True,  +1),
    (1,    False, True,  +1),
]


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


INT1_DECK = """\
* model: int1 charge of fine cycles on the whole analog path
.include {header}
.include {netlist}
.include {top}

* ----------------------------------------------------------------------------
* Sequence parameters
* ----------------------------------------------------------------------------
* Cycle c takes its controls 10 ns after the ph1 trip that precedes its ph2,
* as the controller does after clk_ctl, and integrates from c periods.
* tripd, tripd2 (the ph2 timer's delay) and n are set in the control section.
.param period = {period}u
.param half   = {{period/2}}
.param tripd  = 1u
.param tripd2 = 1u
.param n      = 2
.func tc(c)   = {{half + (c - 1)*period + tripd + 10n}}
.func kbit(k, b) = {{vddd*(1 - (floor(k/pow(2, b)) - 2*floor(k/pow(2, b + 1))))}}

vdda   vdda    0 {{vdd}}
vddd   vddd    0 {{vddd}}
vclk   clk_src 0 pulse({{vddd}} 0 {{half}} 1n 1n {{half - 1n}} {{period}})
rclk   clk_src clk 1k

* ----------------------------------------------------------------------------
* Controller outputs
* ----------------------------------------------------------------------------
* Inverted, as the controller puts them out, and at zero through the
* operating point, which holds int1 and int2 clear.
{sources}

xtop   vdda vddd 0 clk clk_ctl bs
+      kbi4 kbi3 kbi2 kbi1 kbi0 guardi poli chopi coarsei rst1i rst2i bypassi
+      glow_zoom
cctl   clk_ctl 0 5f
cbs    bs      0 5f

* ----------------------------------------------------------------------------
* Step limit at the timer trips
* ----------------------------------------------------------------------------
* Corners 20 ns apart from 100 ns before each trip to 40 ns after it, as in
* the conversion deck but 20 ns longer, since the trip run's steps of 100 ns
* read a trip up to 15 ns early. A run without them stopped at a trip with
* 'timestep too small'. The two timers are placed apart, because with mismatch their
* delays differ by more than the window, and a mismatch sample stopped at
* an uncovered ph2 trip. The conversion deck's corners in the comparator's
* decision are left out, which saved about 700 iterations a run.
vtrip1 trip1 0 pwl(0 0 20n 1 40n 0 60n 1 80n 0 100n 1 120n 0 140n 1 {{period}} 0) r=0 td={{half + tripd - 100n}}
vtrip2 trip2 0 pwl(0 0 20n 1 40n 0 60n 1 80n 0 100n 1 120n 0 140n 1 {{period}} 0) r=0 td={{period + tripd2 - 100n}}
rtrip1 trip1 0 1k
rtrip2 trip2 0 1k

.options {options}

.nodeset v(xtop.pbias)={{vdd - 0.4}} v(xtop.xptat.va)=0.65 v(xtop.xptat.vb)=0.65 v(xtop.ve1)=0.65
.nodeset v(xtop.ph1e)=0 v(xtop.ph1)=0 v(xtop.ph1b)={{vddd}} v(xtop.ph1d)=0 v(xtop.ph1db)={{vddd}}
.nodeset v(xtop.ph2e)={{vddd}} v(xtop.ph2)={{vddd}} v(xtop.ph2b)=0 v(xtop.ph2d)={{vddd}} v(xtop.ph2db)=0

.control
{runs}
.endc
.end
"""

# One temperature: a short run to the first trip of each timer gives their
# delays and the operating point, and the sequence runs on them. The
# temperature is set again after each reset, which brings back the header's.
INT1_RUN = """\
* ----------------------------------------------------------------------------
* {temp} C
* ----------------------------------------------------------------------------
reset
option temp={temp}
echo "int1_run = {temp}"
save vddd xtop.ve1 xtop.ve5 xtop.xclk.doneb1 xtop.xclk.doneb2
tran 1u {trip_stop}u 0 {trip_step}
rusage all
let trip_at = 0
let trip2_at = 0
meas tran trip_at when v(xtop.xclk.doneb1)=0.5 fall=1
meas tran trip2_at when v(xtop.xclk.doneb2)=0.5 fall=1 td={period}u
let trip_delay = trip_at - {half}u
let trip2_delay = trip2_at - {period}u
if (trip_delay le 0) or (trip2_delay le 0)
  echo "error: no timer trip at {temp} C"
  quit 1
end
let dvbe = v(xtop.ve5)[0] - v(xtop.ve1)[0]
let x_op = v(xtop.ve1)[0]/dvbe
let n_op = floor(x_op + 0.5)
set dvbe_v = $&dvbe
echo "int1_op = {temp} $&x_op $&dvbe $&n_op $&trip_delay"
alterparam tripd = $&trip_delay
alterparam tripd2 = $&trip2_delay
alterparam n = $&n_op

reset
option temp={temp}
save xtop.xint1.intp xtop.xint1.intn xtop.sump xtop.sumn
tran 1u {stop}u 0 {tmax}
rusage all

* charge of each read cycle on Cint1 in steps, without the cycle's sign
let dvbe = $dvbe_v
let vcint = (v(xtop.xint1.intp) - v(xtop.sump)) - (v(xtop.xint1.intn) - v(xtop.sumn))
{measures}
"""

INT1_MEASURE = """\
let v_start = 1e30
let v_end = 1e30
meas tran v_start find vcint at={start}u
meas tran v_end find vcint at={end}u
if (v_start gt 1e29) or (v_end gt 1e29)
  echo "error: cycle {cycle} not measured at {temp} C"
  quit 1
end
let charge = 2*(v_end - v_start)/dvbe
echo "int1_charge = {temp} {cycle} $&charge"
"""


def int1_schedule(cycles=INT1_CYCLES):
    """Each fine cycle's pol, clear, read, chop, sign of its charge and k - n."""
    if not cycles or not cycles[0][1]:
        raise MeasurementError("the int1 sequence must start with a clear")
    schedule, position, sense = [], 0, 1
    for pol, clear, read, k in cycles:
        if clear:
            position = 0
            sense = -1 if pol else 1
        schedule.append({"pol": pol, "clear": clear, "read": read, "chop": position % 2,
                         "sense": sense, "k": k})
        position += 1
    return schedule


def pwl_source(name, points):
    """A controller output through 1 kOhm, four points to a line."""
    pairs = [f"{time} {value}" for time, value in points]
    rows = [" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return f"v{name} {name}_s 0 pwl(" + "\n+ ".join(rows) + f")\nr{name} {name}_s {name} 1k"


def int1_sources(schedule):
    """Every controller output: zero at the operating point, then each cycle's value."""

    def steps(values):
        points, previous = [("0", "0")], "0"
        for c, value in enumerate(values, start=1):
            if value is not None and value != previous:
                points += [(f"{{tc({c})}}", previous), (f"{{tc({c}) + 1n}}", value)]
                previous = value
        return points

    once = ["{vddd}"] + [None] * (len(schedule) - 1)
    sources = []
    for bit in range(4, -1, -1):
        sources.append(pwl_source(f"kbi{bit}", steps(
            [f"{{kbit(n {'-' if cycle['k'] < 0 else '+'} 1, {bit})}}" for cycle in schedule])))
    sources.append(pwl_source("chopi", steps(["0" if cycle["chop"] else "{vddd}" for cycle in schedule])))
    sources.append(pwl_source("poli", steps(["0" if cycle["pol"] else "{vddd}" for cycle in schedule])))
    for name in ("guardi", "coarsei", "bypassi"):
        sources.append(pwl_source(name, steps(once)))

    # a clear holds rst1 and rst2 from its control change to 20 ns into ph2
    clear = [("0", "0")]
    for c, cycle in enumerate(schedule, start=1):
        if cycle["clear"]:
            if c > 1:
                clear += [(f"{{tc({c})}}", "{vddd}"), (f"{{tc({c}) + 1n}}", "0")]
            clear += [(f"{{{c}*period + 20n}}", "0"), (f"{{{c}*period + 21n}}", "{vddd}")]
    sources += [pwl_source("rst1i", clear), pwl_source("rst2i", clear)]
    return "\n".join(sources)


def int1_deck(header, netlist, top, temps=INT1_TEMPS, options=INT1_OPTIONS, tmax=INT1_STEP,
              trip_step=INT1_TRIP_STEP, cycles=INT1_CYCLES):
    schedule = int1_schedule(cycles)
    period = INT1_PERIOD_US
    runs = []
    for t in temps:
        measures = "".join(INT1_MEASURE.format(start=f"{c * period:g}", end=f"{c * period + period / 2:g}",
                                               cycle=c, temp=f"{t:g}")
                           for c, cycle in enumerate(schedule, start=1) if cycle["read"])
        runs.append(INT1_RUN.format(temp=f"{t:g}", half=f"{period / 2:g}", period=f"{period:g}",
                                    trip_stop=f"{period + INT1_TRIP_WINDOW_US:g}", trip_step=trip_step,
                                    stop=f"{(len(schedule) + 0.5) * period + 0.1:g}", tmax=tmax,
                                    measures=measures))
    return INT1_DECK.format(header=header, netlist=netlist, top=top, period=f"{period:g}",
                            sources=int1_sources(schedule), options=options, runs="\n".join(runs))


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


def read_int1(text, temps=INT1_TEMPS, schedule=None):
    """Operating point, read charges and Newton iterations of the int1 stage at each temperature."""
    schedule = schedule or int1_schedule()
    read = [c for c, cycle in enumerate(schedule, start=1) if cycle["read"]]
    number = r"([-+0-9.eE]+)"
    blocks = re.split(rf"^int1_run = {number}\s*$", text, flags=re.M)
    found = [float(t) for t in blocks[1::2]]
    if found != [float(t) for t in temps]:
        raise MeasurementError(f"int1 log: runs at {found} C, not at {list(temps)} C")
    runs = []
    for t, block in zip(found, blocks[2::2]):
        where = f"int1 log at {t:g} C"
        analyses = [float(value) for value in re.findall(rf"Doing analysis at TEMP = {number}", block)]
        if not analyses or any(abs(value - t) > 0.01 for value in analyses):
            raise MeasurementError(f"{where}: analyses at {analyses} C")
        points = re.findall(rf"^int1_op = {number} {number} {number} {number} {number}\s*$", block, flags=re.M)
        iterations = [int(value) for value in re.findall(r"^Total iterations = (\d+)\s*$", block, flags=re.M)]
        charges = re.findall(rf"^int1_charge = {number} (\d+) {number}\s*$", block, flags=re.M)
        if len(points) != 1 or len(iterations) != 2:
            raise MeasurementError(f"{where}: {len(points)} operating points and {len(iterations)} "
                                   f"iteration counts, not one and two")
        if [int(c) for _, c, _ in charges] != read:
            raise MeasurementError(f"{where}: charges of cycles {[int(c) for _, c, _ in charges]}, not {read}")
        _, x_op, dvbe, n, trip = (float(value) for value in points[0])
        values = [x_op, dvbe, n, trip] + [float(q) for _, _, q in charges]
        if not np.all(np.isfinite(values)) or dvbe <= 0 or n != np.floor(x_op + 0.5) or trip <= 0:
            raise MeasurementError(f"{where}: operating point {points[0][1:]} is not usable")
        runs.append({"temp": t, "x_op": x_op, "n": int(n), "trip_delay": trip, "iterations": sum(iterations),
                     "charges": {int(c): float(q) for _, c, q in charges}})
    return runs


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


def temperature_name(t):
    """-40 gives m40c, 30 gives 30c."""
    return f"{'m' if t < 0 else ''}{abs(t):g}c"


def worst(values):
    return float(np.max(np.abs(values)))


def int1_x_error(run, schedule=None):
    """X error of one temperature from its read cycles, in steps.

    A cycle's error is its signed charge less its ideal charge X_op - k.
    Within each polarity it is solved as gain times the ideal charge, plus
    memory times the ideal charge of the cycle before (none after a clear),
    plus OTA1's offset with the sign of chop, plus an offset. Only that
    offset moves X, one for one, and X takes the mean of the two
    polarities.
    """
    schedule = schedule or int1_schedule()
    rows, misses = {0: [], 1: []}, {0: [], 1: []}
    before = 0.0
    for c, cycle in enumerate(schedule, start=1):
        ideal = run["x_op"] - (run["n"] + cycle["k"])
        if cycle["clear"]:
            before = 0.0
        if cycle["read"]:
            rows[cycle["pol"]].append([ideal, before, 1 - 2 * cycle["chop"], 1.0])
            misses[cycle["pol"]].append(cycle["sense"] * run["charges"][c] - ideal)
        before = ideal
    offsets = []
    for pol in (0, 1):
        matrix = np.array(rows[pol])
        if len(rows[pol]) < 4 or np.linalg.matrix_rank(matrix) < 4:
            raise MeasurementError(f"the int1 sequence cannot tell the offset of pol {pol} from "
                                   f"gain, memory and chop")
        solution, *_ = np.linalg.lstsq(matrix, np.array(misses[pol]), rcond=None)
        offsets.append(solution[3])
    return float(np.mean(offsets))


def x_op_shift(table, runs):
    """Largest difference of the int1 stage's X_op from the front end's at the same temperature."""
    x_op, _ = front_end_ratio(table)
    return worst([run["x_op"] - float(np.interp(run["temp"], table["temp"], x_op)) for run in runs])


def int1_curve(temps, points, at=INT1_TEMPS):
    """e(T), the quadratic through int1's X error at its three temperatures."""
    if len(points) != len(at) or len(set(at)) != 3:
        raise MeasurementError(f"int1 X error at {len(points)} temperatures, not at three")
    return np.polyval(np.polyfit(np.asarray(at, dtype=float), np.asarray(points, dtype=float), 2), temps)


def figures(table, flip, constants, int1_points):
    """Figures of one die; int1_points is int1's X error at INT1_TEMPS."""
    x_op, dv = front_end_ratio(table)
    temps = table["temp"]
    vcmp = comparator_offset(temps, flip)
    loop = adc(x_op, dv, vcmp)
    int1 = int1_curve(temps, int1_points)
    x = loop + int1
    trim_index = int(np.argmin(np.abs(temps - model.TRIM_C)))

    error, alpha = errors(temps, x, constants)
    loop_error, _ = errors(temps, loop, constants)
    front_end, _ = errors(temps, x_op, constants)
    untrimmed = model.temperature(x, constants["alpha"], constants["a"], constants["b"],
                                  constants["c2"]) - temps
    steps = np.abs(model.coarse_offset(vcmp, dv=dv))
    return {
        "error_c": worst(error),
        "loop_error_c": worst(loop_error),
        "front_end_error_c": worst(front_end),
        "pretrim_error_c": worst(untrimmed),
        "alpha_trimmed": alpha,
        "x_op_30c": float(x_op[trim_index]),
        "comparator_offset_mv": 1e3 * float(vcmp[trim_index]),
        "comparator_offset_steps": float(np.max(steps)),
        "dvbe_source_offset_mv": 1e3 * source_offset(table),
    }, np.column_stack([temps, x_op, loop, int1, x, error, 1e3 * vcmp])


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


def first_clean_run(folder, name, decks, read):
    """What read takes from the first deck that runs and reads cleanly, and its number.

    decks holds (label, deck) in the order to try. A failed deck's files are
    kept as NAME_failed_LABEL.
    """
    for run, (label, deck) in enumerate(decks, start=1):
        try:
            return read(simulate(folder, name, deck)), run
        except MeasurementError as error:
            failed = error
            for suffix in (".sp", ".log"):
                os.replace(os.path.join(folder, name + suffix),
                           os.path.join(folder, f"{name}_failed_{label}{suffix}"))
    raise failed


def comparator_search(folder, header, netlist):
    """Flip points from the first clean comparator run, and the runs it took."""
    decks = [(tmax, comparator_deck(header, netlist, tmax)) for tmax in COMPARATOR_STEPS]
    return first_clean_run(folder, "comparator", decks, read_flip)


def int1_stage(folder, header, netlist, top):
    """int1's runs from the first clean stage, and the stages it took."""
    steps = [(INT1_STEP, INT1_TRIP_STEP)] + INT1_RETRY_STEPS
    decks = [(tmax, int1_deck(header, netlist, top, tmax=tmax, trip_step=trip_step))
             for tmax, trip_step in steps]
    return first_clean_run(folder, "int1", decks, read_int1)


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

        # int1 on the whole analog path, with its CPU time counted apart
        top = os.path.join(ROOT, INT1_TOP)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        int1_runs, int1_stages = int1_stage(folder, header, netlist, top)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        int1_points = [int1_x_error(run) for run in int1_runs]

        constants = load_constants()
        values, rows = figures(table, flip, constants, int1_points)
        values["comparator_runs"] = runs
        for t, point in zip(INT1_TEMPS, int1_points):
            values[f"int1_x_error_{temperature_name(t)}"] = point
        values["int1_newton_iterations"] = sum(run["iterations"] for run in int1_runs)
        values["int1_stages"] = int1_stages
        values["int1_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        values["int1_x_op_shift"] = x_op_shift(table, int1_runs)
    except (OSError, KeyError, ValueError, MeasurementError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    np.savetxt(os.path.join(folder, "model.txt"), rows, fmt="%.6f",
               header="temp_c x_op x_loop int1_x_error x_model error_c comparator_offset_mv", comments="")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
