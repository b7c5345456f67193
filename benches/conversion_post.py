# ----------------------------------------------------------------------------
# conversion_post.py  Figures of one whole-circuit conversion
# ----------------------------------------------------------------------------
"""Reads the conversion deck's run folder and prints its figures."""

import os
import re
import sys

import numpy as np

CYCLES = 85
PERIOD = 10e-6
CLK_EDGE = 1e-6
N_BITS = [f"n{i}" for i in range(4, -1, -1)]
X_BITS = [f"x{i}" for i in range(15, -1, -1)]
COLUMNS = ["time", "qsup", "y1d", "coarse", "rst1", "doneb1", "doneb2", "done"] + N_BITS + X_BITS

# The deck limits the step from 100 ns before to 20 ns after the delay it
# measured for the first ph1 trip. The trips of the conversion come up to
# 2 % earlier than that one, and a few earlier still, so those outside are
# counted.
TRIP_WINDOW = (-100e-9, 20e-9)

# the deck's supply-charge integrator, volts per coulomb
CHARGE_SCALE = 1 / 1e-9

# rusage lines and the figures they give
COSTS = {
    "newton_iterations": "Transient iterations",
    "timepoints": "Transient timepoints",
    "rejected_timepoints": "Rejected timepoints",
}


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_value(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise MeasurementError(f"{name}: expected one line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasurementError(f"{name}: {found[0]!r} is not a number") from error


def read_rusage(text, label):
    """Sum of an ngspice 'rusage all' line over the deck's analyses.

    The deck prints rusage once after each transient, and ngspice restarts
    its counts when the circuit is reset between them.
    """
    found = re.findall(rf"^{re.escape(label)} = (\S+)\s*$", text, flags=re.M)
    if not found:
        raise MeasurementError(f"no '{label}' line")
    try:
        return sum(float(value) for value in found)
    except ValueError as error:
        raise MeasurementError(f"{label}: {found} is not a list of numbers") from error


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        if header != COLUMNS:
            raise MeasurementError(f"{path}: columns {header} are not {COLUMNS}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise MeasurementError(f"{path}: table has shape {data.shape}")
    # ngspice repeats a time point at breakpoints, so equal times are kept
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: data[:, i] for i, name in enumerate(COLUMNS)}


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def edges(time, logic, rising):
    """Times where a 0/1 trace changes, rising or falling."""
    change = np.diff(logic.astype(int))
    index = np.nonzero(change == (1 if rising else -1))[0] + 1
    return time[index]


def falls(time, trace, level):
    """Times where trace falls through level, interpolated."""
    above = trace > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = trace[index], trace[index + 1]
    return time[index] + (before - level) / (before - after) * (time[index + 1] - time[index])


def trip_offsets(table, trip, level):
    """Each timer trip against the delay the deck placed its step limit on."""
    times = np.concatenate([falls(table["time"], table[name], level) for name in ("doneb1", "doneb2")])
    return np.mod(times - CLK_EDGE, PERIOD / 2) - trip


def word(table, bits, index, threshold):
    value = 0
    for bit in bits:
        value = 2 * value + int(table[bit][index] > threshold)
    return value


def mean_current(time, charge, start, stop):
    """Mean current over [start, stop] from the integrated supply charge."""
    return (np.interp(stop, time, charge) - np.interp(start, time, charge)) / (stop - start)


def coarse_error(n, x_op):
    """n against round(X_op); either neighbour is right within 0.05 of a half step."""
    lower = np.floor(x_op)
    if abs(x_op - lower - 0.5) < 0.05 and n in (lower, lower + 1):
        return 0
    return int(n - np.floor(x_op + 0.5))


def figures(folder):
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    ve1 = read_value(log, "ve1_op_v")
    ve5 = read_value(log, "ve5_op_v")
    vddd = read_value(log, "vddd_v")
    if not ve5 > ve1 > 0:
        raise MeasurementError(f"operating point ve1 = {ve1}, ve5 = {ve5} is not a biased core")
    x_op = ve1 / (ve5 - ve1)

    # the step limit around the timer trips is placed from this delay
    trip = read_value(log, "trip_delay_s")
    if not 0 < trip < PERIOD / 2:
        raise MeasurementError(f"timer trip {trip} s after the clk edge is outside the phase")

    table = read_table(os.path.join(folder, "tran.txt"))
    time = table["time"]
    threshold = vddd / 2

    # conversion window: start taken at the fall of rst1, done 85 cycles later
    starts = edges(time, table["rst1"] > threshold, rising=False)
    if starts.size == 0:
        raise MeasurementError("rst1 never falls, so no conversion started")
    start = starts[0]
    finish = edges(time, table["done"] > threshold, rising=True)
    finish = finish[finish > start]
    if finish.size == 0:
        raise MeasurementError("done never rises after the start")
    stop = finish[0]
    if abs(stop - start - CYCLES * PERIOD) > 0.1 * PERIOD:
        raise MeasurementError(f"conversion took {(stop - start) * 1e6:.1f} us")

    # fine steps: from the fall of coarse to done
    fine_from = edges(time, table["coarse"] > threshold, rising=False)
    fine_from = fine_from[fine_from > start]
    if fine_from.size == 0:
        raise MeasurementError("coarse never falls after the start")
    fine = (time >= fine_from[0]) & (time <= stop)

    offsets = trip_offsets(table, trip, threshold)
    if offsets.size == 0:
        raise MeasurementError("no timer trip in the run")
    outside = (offsets < TRIP_WINDOW[0]) | (offsets > TRIP_WINDOW[1])

    last = len(time) - 1
    n = word(table, N_BITS, last, threshold)
    x = word(table, X_BITS, last, threshold) / 2048

    values = {
        "x_op": x_op,
        "n_result": n,
        "x_result": x,
        "n_error": coarse_error(n, x_op),
        "x_error": x - x_op,
        "int1_swing_mv": 1e3 * np.max(np.abs(table["y1d"][fine])),
        "timer_trip_us": 1e6 * trip,
        "trip_offset_min_ns": 1e9 * offsets.min(),
        "trip_offset_max_ns": 1e9 * offsets.max(),
        "trips_outside_window": int(np.count_nonzero(outside)),
        "supply_current_ua": 1e6 * mean_current(time, table["qsup"] / CHARGE_SCALE, start, stop),
        "cpu_s": read_rusage(log, "Total analysis time (seconds)"),
    }
    for name, label in COSTS.items():
        values[name] = int(read_rusage(log, label))
    return values


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("conversion_post: no run folder", file=sys.stderr)
        return 2
    try:
        values = figures(folder)
    except (OSError, MeasurementError) as error:
        print(f"conversion_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
