# ----------------------------------------------------------------------------
# test_model_bench.py  Known answers of the model bench's figures
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit_trim  # noqa: E402
import loop_model as model  # noqa: E402
import model_bench as bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model_garbled")
INT1_CASE = os.path.join(os.path.dirname(__file__), "cases", "model_int1", "int1.log")
NO_INT1 = [0.0, 0.0, 0.0]
K_OVER_Q = 1.380649e-23 / 1.602176634e-19
CONSTANTS = {"alpha": 10.97, "a": 686.0, "b": 272.15, "c2": 1.4e-6}


# ----------------------------------------------------------------------------
# Synthetic die
# ----------------------------------------------------------------------------
def ideal_die(offset=0.0, source_error=0.0):
    """V_BE falling 2 mV/K from 0.6 V at 27 C, dV_BE = kT/q ln 5 plus offset."""
    temps = bench.TEMPS
    kelvin = temps + 273.15
    ve1 = 0.6 - 2e-3 * (temps - 27) + 1e-7 * (temps - 27) ** 2
    dv = K_OVER_Q * kelvin * np.log(5) + offset
    i1 = 1e-7 * kelvin / 300.15
    return {"temp": temps, "ve1": ve1, "ve5": ve1 + dv, "i1": i1, "i5": 5 * i1 * (1 + source_error)}


def write_front_end(folder, table):
    rows = np.column_stack([table[name] for name in ["temp", "ve1", "ve5", "i1", "i5"]])
    np.savetxt(os.path.join(folder, "front_end.txt"), rows, header=" ".join(bench.FRONT_END_COLUMNS),
               comments="")


def flip_log(flips_mv=(1.0, 0.5, 0.0), ends=((0.0, 1.2),) * 3):
    lines = []
    for t, flip, (low, high) in zip(bench.COMPARATOR_TEMPS, flips_mv, ends):
        lines += [f"comparator_end_v = {t} {low}", f"comparator_end_v = {t} {high}",
                  f"comparator_flip_mv = {t} {flip}"]
    return "\n".join(lines) + "\n"


def fitted_constants(table):
    x_op, _ = bench.front_end_ratio(table)
    alpha, a, b, c2 = model.fit_constants(table["temp"], x_op)
    return {"alpha": alpha, "a": a, "b": b, "c2": c2}


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def test_front_end_table_round_trip(tmp_path):
    table = ideal_die()
    write_front_end(tmp_path, table)
    read = bench.read_front_end(os.path.join(tmp_path, "front_end.txt"))
    assert read["ve5"] == pytest.approx(table["ve5"], abs=1e-12)
    assert read["temp"][0] == -40 and read["temp"][-1] == 85


def test_front_end_table_garbled():
    with pytest.raises(bench.MeasurementError):
        bench.read_front_end(os.path.join(CASES, "front_end.txt"))


def test_front_end_table_missing(tmp_path):
    with pytest.raises(OSError):
        bench.read_front_end(os.path.join(tmp_path, "front_end.txt"))


def test_front_end_table_short(tmp_path):
    table = {name: values[:-1] for name, values in ideal_die().items()}
    write_front_end(tmp_path, table)
    with pytest.raises(bench.MeasurementError):
        bench.read_front_end(os.path.join(tmp_path, "front_end.txt"))


def test_flip_points_known():
    temps, flips = bench.read_flip(flip_log((2.5, -1.0, -3.0)))
    assert list(temps) == [-40, 30, 85]
    assert flips == pytest.approx([2.5e-3, -1.0e-3, -3.0e-3])


def test_flip_log_garbled():
    with open(os.path.join(CASES, "comparator.log")) as handle:
        text = handle.read()
    with pytest.raises(bench.MeasurementError):
        bench.read_flip(text)


def test_flip_outside_search_fails():
    stuck = ((0.0, 1.2), (1.2, 1.2), (0.0, 1.2))
    with pytest.raises(bench.MeasurementError):
        bench.read_flip(flip_log(ends=stuck))


def test_constants_garbled(tmp_path):
    path = os.path.join(tmp_path, "trim_constants.toml")
    with open(path, "w") as handle:
        handle.write('generator = "model/fit_trim.py"\nalpha = 10.9\na = 686.0\nb = "x"\nc2 = 0.0\n')
    with pytest.raises(bench.MeasurementError):
        bench.load_constants(path)
    with open(path, "w") as handle:
        handle.write('alpha = 10.9\na = 686.0\nb = 272.0\nc2 = 0.0\n')
    with pytest.raises(bench.MeasurementError):
        bench.load_constants(path)


def test_committed_constants_load():
    constants = bench.load_constants()
    assert 5 < constants["alpha"] < 40 and constants["a"] > 0


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def test_ratio_is_x_op():
    table = ideal_die()
    x, dv = bench.front_end_ratio(table)
    assert x[0] == pytest.approx(table["ve1"][0] / (table["ve5"][0] - table["ve1"][0]), rel=1e-12)
    assert dv[-1] == pytest.approx(K_OVER_Q * 358.15 * np.log(5), rel=1e-9)


def test_ratio_refuses_a_dead_core():
    table = ideal_die()
    table["ve5"] = table["ve1"] + 1e-3
    with pytest.raises(bench.MeasurementError):
        bench.front_end_ratio(table)


def test_source_offset_known_and_signed():
    # 1 % more in the 5x sources at 30 C is V_T ln 1.01
    up = bench.source_offset(ideal_die(source_error=0.01))
    down = bench.source_offset(ideal_die(source_error=-0.01))
    assert up == pytest.approx(K_OVER_Q * 303.15 * np.log(1.01), rel=1e-6)
    assert down == pytest.approx(K_OVER_Q * 303.15 * np.log(0.99), rel=1e-6)


def test_comparator_offset_interpolated_with_sign():
    temps, flips = bench.read_flip(flip_log((4.0, 2.0, 0.0)))
    vcmp = bench.comparator_offset(np.array([-40.0, -5.0, 30.0, 85.0]), (temps, flips))
    assert vcmp == pytest.approx([-4e-3, -3e-3, -2e-3, 0.0])


def test_worst_in_both_orders():
    assert bench.worst([0.2, -0.5]) == 0.5
    assert bench.worst([-0.5, 0.2]) == 0.5


def test_nominal_die_meets_after_trim():
    table = ideal_die()
    values, rows = bench.figures(table, bench.read_flip(flip_log((0.0, 0.0, 0.0))), fitted_constants(table), NO_INT1)
    assert values["error_c"] < 0.1
    assert values["front_end_error_c"] < 0.01
    assert values["comparator_offset_steps"] == 0
    assert values["loop_error_c"] == values["error_c"]
    assert rows.shape == (bench.TEMPS.size, 7)


def test_dvbe_offset_survives_the_trim():
    # a constant 0.3 mV on dV_BE leaves about 0.3 C at -40 C after the trim
    table = ideal_die()
    constants = fitted_constants(table)
    flat = bench.read_flip(flip_log((0.0, 0.0, 0.0)))
    offset = bench.figures(ideal_die(offset=0.3e-3), flat, constants, NO_INT1)[0]
    negative = bench.figures(ideal_die(offset=-0.3e-3), flat, constants, NO_INT1)[0]
    for values in (offset, negative):
        assert 0.2 < values["front_end_error_c"] < 0.45
        assert values["pretrim_error_c"] > values["front_end_error_c"]


def test_worst_offset_in_steps_over_temperature():
    table = ideal_die()
    constants = fitted_constants(table)
    # 5 mV at -40 C, where dV_BE is 33.4 mV, is 0.30 step
    for flips in ((-5.0, 0.0, 0.0), (0.0, 0.0, -5.0)):
        values = bench.figures(table, bench.read_flip(flip_log(flips)), constants, NO_INT1)[0]
        dv = K_OVER_Q * (273.15 + (-40 if flips[0] else 85)) * np.log(5)
        assert values["comparator_offset_steps"] == pytest.approx(5e-3 / (0.5 * dv), rel=1e-6)


def test_fit_from_run_folder(tmp_path):
    write_front_end(tmp_path, ideal_die())
    with open(os.path.join(tmp_path, "comparator.log"), "w") as handle:
        handle.write(flip_log((0.0, 0.0, 0.0)))
    constants, residue = fit_trim.fit(tmp_path)
    assert residue < 0.1
    path = os.path.join(tmp_path, "trim_constants.toml")
    fit_trim.write(path, constants, residue, "test")
    assert bench.load_constants(path) == pytest.approx(constants)


# ----------------------------------------------------------------------------
# int1 stage
# ----------------------------------------------------------------------------
def int1_case():
    with open(INT1_CASE) as handle:
        return handle.read()


def test_int1_schedule_reads_both_chops_at_both_k():
    schedule = bench.int1_schedule()
    for pol, sense in ((0, 1), (1, -1)):
        read = [cycle for cycle in schedule if cycle["read"] and cycle["pol"] == pol]
        assert {(cycle["chop"], cycle["k"]) for cycle in read} == {(0, -1), (0, 1), (1, -1), (1, 1)}
        assert all(cycle["sense"] == sense for cycle in read)


def test_int1_x_error_needs_four_reads_a_polarity():
    cycles = [(0, True, False, -1), (0, False, True, 1), (0, False, True, -1),
              (1, True, True, -1), (1, False, True, 1)]
    schedule = bench.int1_schedule(cycles)
    run = {"x_op": 20.8, "n": 21, "charges": {2: 0.1, 3: 1.9, 4: -1.7, 5: 0.3}}
    with pytest.raises(bench.MeasurementError):
        bench.int1_x_error(run, schedule)


def test_int1_deck_sets_the_temperature_after_every_reset():
    deck = bench.int1_deck("header.spice", "cells.spice", "top.spice")
    lines = deck.splitlines()
    resets = [i for i, line in enumerate(lines) if line.strip() == "reset"]
    assert len(resets) == 2 * len(bench.INT1_TEMPS)
    assert [lines[i + 1] for i in resets] == [f"option temp={t:g}" for t in bench.INT1_TEMPS for _ in range(2)]


def test_int1_known_answer():
    runs = bench.read_int1(int1_case())
    assert [run["n"] for run in runs] == [21, 13, 10]
    assert sum(run["iterations"] for run in runs) == 25700
    # -40 C: offsets -0.40 with pol 0 and -0.45 with pol 1, under a gain of
    # -5 %, a memory of 4 % and a chopped offset of 0.3 step
    assert bench.int1_x_error(runs[0]) == pytest.approx(-0.425, abs=1e-9)
    assert bench.int1_x_error(runs[1]) == pytest.approx(-0.02, abs=1e-9)
    # 85 C: +0.01 with pol 0 and -0.01 with pol 1 cancel
    assert bench.int1_x_error(runs[2]) == pytest.approx(0.0, abs=1e-9)


def test_int1_log_at_the_header_temperature_fails():
    with open(os.path.join(CASES, "int1.log")) as handle:
        text = handle.read()
    with pytest.raises(bench.MeasurementError):
        bench.read_int1(text)


@pytest.mark.parametrize("cut", [
    lambda text: text.replace("int1_charge = 30 7 -0.873000\n", ""),
    lambda text: text.replace("Total iterations = 6500\n", ""),
    lambda text: text.replace("int1_op = -40 20.8 0.0327 21 2.19E-06", "int1_op = -40 20.8 nan 21 2.19E-06"),
    lambda text: text[:text.index("int1_run = 85")],
    lambda text: "",
])
def test_int1_log_missing_or_garbled_fails(cut):
    with pytest.raises(bench.MeasurementError):
        bench.read_int1(cut(int1_case()))


def test_int1_curve_through_three_points():
    curve = bench.int1_curve(np.array([-40.0, 0.0, 30.0, 85.0]), [-0.44, -0.03, -0.01])
    assert curve[0] == pytest.approx(-0.44) and curve[2] == pytest.approx(-0.03)
    assert curve[3] == pytest.approx(-0.01)
    assert -0.44 < curve[1] < -0.03
    with pytest.raises(bench.MeasurementError):
        bench.int1_curve(bench.TEMPS, [-0.4, -0.1])


def test_int1_low_x_reads_warm_at_cold():
    # X 0.42 low at -40 C moves the ideal die about 2.7 C up there after the trim
    table = ideal_die()
    flat = bench.read_flip(flip_log((0.0, 0.0, 0.0)))
    values, rows = bench.figures(table, flat, fitted_constants(table), [-0.44, -0.02, -0.01])
    assert 2.0 < rows[0, 5] < 3.5
    assert values["error_c"] == pytest.approx(rows[0, 5])
    assert values["loop_error_c"] < 0.1
    assert rows[0, 3] == pytest.approx(-0.44)


def test_x_op_shift_in_both_orders():
    table = ideal_die()
    x_op, _ = bench.front_end_ratio(table)
    near = {"temp": -40.0, "x_op": x_op[0] + 0.01}
    far = {"temp": 85.0, "x_op": x_op[-1] - 0.05}
    assert bench.x_op_shift(table, [near, far]) == pytest.approx(0.05)
    assert bench.x_op_shift(table, [far, near]) == pytest.approx(0.05)


# ----------------------------------------------------------------------------
# Comparator search
# ----------------------------------------------------------------------------
def fake_simulate(results):
    """Stands in for ngspice: each call takes the next result, text or error."""
    calls = []

    def simulate(folder, name, deck):
        calls.append(deck)
        for suffix in (".sp", ".log"):
            open(os.path.join(folder, name + suffix), "w").close()
        result = results[len(calls) - 1]
        if isinstance(result, Exception):
            raise result
        return result
    return simulate, calls


def test_search_runs_again_after_a_stop(tmp_path, monkeypatch):
    simulate, calls = fake_simulate([bench.MeasurementError("stopped"), flip_log((3.0, 2.0, 1.0))])
    monkeypatch.setattr(bench, "simulate", simulate)
    (temps, flips), runs = bench.comparator_search(str(tmp_path), "h", "n")
    assert runs == 2
    assert flips == pytest.approx([3e-3, 2e-3, 1e-3])
    assert "0 50n" in calls[0] and "0 20n" in calls[1]
    assert os.path.exists(os.path.join(tmp_path, "comparator_failed_50n.log"))


def test_search_fails_when_every_run_stops(tmp_path, monkeypatch):
    simulate, _ = fake_simulate([bench.MeasurementError("stopped"), flip_log(ends=((1.2, 1.2),) * 3),
                                 bench.MeasurementError("stopped")])
    monkeypatch.setattr(bench, "simulate", simulate)
    with pytest.raises(bench.MeasurementError):
        bench.comparator_search(str(tmp_path), "h", "n")


def test_int1_stage_runs_again_after_a_stop(tmp_path, monkeypatch):
    simulate, calls = fake_simulate([bench.MeasurementError("stopped"), int1_case()])
    monkeypatch.setattr(bench, "simulate", simulate)
    runs, stages = bench.int1_stage(str(tmp_path), "h", "n", "t")
    assert stages == 2
    assert [run["temp"] for run in runs] == [-40.0, 30.0, 85.0]
    assert "0 500n" in calls[0] and "0 100n" in calls[1] and "0 50n" in calls[1]
    assert os.path.exists(os.path.join(tmp_path, "int1_failed_500n.log"))


def test_int1_stage_fails_when_every_run_stops(tmp_path, monkeypatch):
    simulate, _ = fake_simulate([bench.MeasurementError("stopped"), "int1_run = -40\n",
                                 bench.MeasurementError("stopped")])
    monkeypatch.setattr(bench, "simulate", simulate)
    with pytest.raises(bench.MeasurementError):
        bench.int1_stage(str(tmp_path), "h", "n", "t")


def fake_ngspice(text, code=0):
    def run(command, cwd, env, stdout, stderr):
        stdout.write(text)
        return type("Result", (), {"returncode": code})()
    return run


@pytest.mark.parametrize("text, code", [
    ("doAnalyses: TRAN:  Timestep too small; time = 5.0e-06\n", 0),
    ("tran simulation(s) aborted\n", 0),
    ("Error: measure  bs_end  find(AT) : out of interval\n", 0),
    ("comparator_flip_mv = 30 1.0\n", 1),
])
def test_a_stopped_simulation_fails(tmp_path, monkeypatch, text, code):
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice(text, code))
    with pytest.raises(bench.MeasurementError):
        bench.simulate(str(tmp_path), "comparator", "* deck\n")


def test_a_clean_simulation_returns_its_log(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.subprocess, "run", fake_ngspice("comparator_flip_mv = 30 1.0\n"))
    assert "flip" in bench.simulate(str(tmp_path), "comparator", "* deck\n")
