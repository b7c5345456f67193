# ----------------------------------------------------------------------------
# test_conversion_post.py  Known answers for the conversion figures
# ----------------------------------------------------------------------------
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import conversion_post as post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDDD = 1.2


def write_run(folder, n=14, x_word=29062, ve1=0.6045, ve5=0.6471, current=3e-6,
              swing=(0.025, -0.031), start=20e-6, trip=1.05e-6, trip_shift=0.0, log_extra=""):
    """One synthetic conversion: rst1 falls at start, done rises 850 us later."""
    time = np.linspace(0, start + 900e-6, 9201)
    stop = start + 850e-6
    fine = start + 50e-6
    high = lambda mask: np.where(mask, VDDD, 0.0)

    y1d = np.zeros_like(time)
    y1d[np.argmin(abs(time - (fine + 100e-6)))] = swing[0]
    y1d[np.argmin(abs(time - (fine + 500e-6)))] = swing[1]
    # a large coarse-step excursion that the swing figure must leave out
    y1d[np.argmin(abs(time - (start + 20e-6)))] = 0.110

    columns = {
        "time": time,
        "qsup": post.CHARGE_SCALE * current * time,
        "y1d": y1d,
        "coarse": high((time < fine) | (time >= stop)),
        "rst1": high((time < start) | (time >= stop)),
        "done": high(time >= stop),
    }
    # timer outputs fall at the trip, each in its own phase after the first
    # clk edge; the grid of 0.1 us puts the interpolated fall exactly on a
    # trip at 1.05 us
    phase_time = np.mod(time - post.CLK_EDGE, 5e-6)
    first_phase = np.mod(time - post.CLK_EDGE, 10e-6) >= 5e-6
    tripped = phase_time >= trip + trip_shift
    columns["doneb1"] = high(~(first_phase & tripped))
    columns["doneb2"] = high(~(~first_phase & tripped))
    for i, bit in enumerate(post.N_BITS):
        columns[bit] = high((time >= stop) & bool((n >> (4 - i)) & 1))
    for i, bit in enumerate(post.X_BITS):
        columns[bit] = high((time >= stop) & bool((x_word >> (15 - i)) & 1))

    table = np.column_stack([columns[name] for name in post.COLUMNS])
    np.savetxt(os.path.join(folder, "tran.txt"), table, header=" ".join(post.COLUMNS), comments="")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(f"trip_delay_s = {trip}\n")
        handle.write("Transient iterations = 10635\nTransient timepoints = 4736\n")
        handle.write("Rejected timepoints = 1027\nTotal analysis time (seconds) = 6.5\n")
        handle.write(f"ve1_op_v = {ve1}\nve5_op_v = {ve5}\nvddd_v = {VDDD}\n{log_extra}")
        handle.write("Transient iterations = 251594\nTransient timepoints = 80120\n")
        handle.write("Rejected timepoints = 15607\nTotal analysis time (seconds) = 123.5\n")


def test_known_conversion(tmp_path):
    write_run(tmp_path)
    values = post.figures(tmp_path)
    x_op = 0.6045 / (0.6471 - 0.6045)
    assert values["x_op"] == pytest.approx(x_op, abs=1e-9)
    assert values["n_result"] == 14
    assert values["x_result"] == pytest.approx(29062 / 2048)
    assert values["x_error"] == pytest.approx(29062 / 2048 - x_op, abs=1e-9)
    assert values["n_error"] == 0
    assert values["supply_current_ua"] == pytest.approx(3.0, rel=1e-3)
    assert values["timer_trip_us"] == pytest.approx(1.05)
    assert values["trip_offset_min_ns"] == pytest.approx(0.0, abs=1e-3)
    assert values["trip_offset_max_ns"] == pytest.approx(0.0, abs=1e-3)
    assert values["trips_outside_window"] == 0
    # the trip run and the conversion, added
    assert values["cpu_s"] == pytest.approx(130.0)
    assert values["newton_iterations"] == 262229
    assert values["timepoints"] == 84856
    assert values["rejected_timepoints"] == 16634


@pytest.mark.parametrize("trip", [0.0, -1e-6, 5.2e-6])
def test_trip_outside_phase_fails(tmp_path, trip):
    write_run(tmp_path, trip=trip)
    with pytest.raises(post.MeasurementError):
        post.figures(tmp_path)


def test_swing_takes_largest_magnitude_in_either_order(tmp_path):
    write_run(tmp_path, swing=(0.025, -0.031))
    assert post.figures(tmp_path)["int1_swing_mv"] == pytest.approx(31.0)
    write_run(tmp_path, swing=(0.031, -0.025))
    assert post.figures(tmp_path)["int1_swing_mv"] == pytest.approx(31.0)


def test_trip_offsets_of_both_timers():
    time = post.CLK_EDGE + np.array([0.0, 1.0e-6, 1.1e-6, 6.0e-6, 6.2e-6, 7e-6])
    doneb1 = np.array([1.2, 1.2, 1.2, 1.2, 0.0, 0.0])
    doneb2 = np.array([1.2, 1.2, 0.0, 0.0, 0.0, 0.0])
    offsets = post.trip_offsets({"time": time, "doneb1": doneb1, "doneb2": doneb2}, 1.0e-6, 0.6)
    # ph2 timer 1.05 us and ph1 timer 6.1 us after the first clk edge
    assert sorted(1e9 * offsets) == pytest.approx([50.0, 100.0])


def test_early_trips_inside_step_limit(tmp_path):
    # the grid of 0.1 us puts the interpolated fall exactly on 1.05 us
    write_run(tmp_path, trip=1.13e-6, trip_shift=-80e-9)
    values = post.figures(tmp_path)
    assert values["trips_outside_window"] == 0
    assert values["trip_offset_min_ns"] == pytest.approx(-80.0, abs=1e-3)


@pytest.mark.parametrize("shift", [-0.2e-6, 0.1e-6])
def test_trips_away_from_step_limit_are_counted(tmp_path, shift):
    write_run(tmp_path, trip_shift=shift)
    values = post.figures(tmp_path)
    # every trip of the 920 us table, one a phase
    assert values["trips_outside_window"] == 184
    assert values["trip_offset_min_ns"] == pytest.approx(1e9 * shift, abs=1e-3)


def test_run_without_trips_fails(tmp_path):
    write_run(tmp_path, trip_shift=6e-6)
    with pytest.raises(post.MeasurementError):
        post.figures(tmp_path)


def test_x_error_sign(tmp_path):
    write_run(tmp_path, x_word=29062 - 41)
    assert post.figures(tmp_path)["x_error"] < -0.019


def test_current_from_charge():
    time = np.array([0.0, 1.0, 4.0])
    charge = np.array([0.0, 1.0, 8.5])
    # 1 for the first unit, then 7.5 over three units
    assert post.mean_current(time, charge, 0.0, 4.0) == pytest.approx(8.5 / 4.0)
    assert post.mean_current(time, charge, 1.0, 4.0) == pytest.approx(7.5 / 3.0)


def test_coarse_error_near_half_step():
    assert post.coarse_error(14, 14.19) == 0
    assert post.coarse_error(13, 14.19) == -1
    assert post.coarse_error(15, 14.19) == 1
    assert post.coarse_error(14, 14.47) == 0
    assert post.coarse_error(15, 14.47) == 0
    assert post.coarse_error(15, 14.44) == 1
    assert post.coarse_error(13, 14.47) == -1


def test_missing_files_fail(tmp_path):
    with pytest.raises(OSError):
        post.figures(tmp_path)
    write_run(tmp_path)
    os.remove(tmp_path / "tran.txt")
    with pytest.raises(OSError):
        post.figures(tmp_path)


@pytest.mark.parametrize("line, renamed", [("ve5_op_v", "ve5_other"),
                                           ("trip_delay_s", "trip_other"),
                                           ("Rejected timepoints", "Rejected points")])
def test_missing_log_line_fails(tmp_path, line, renamed):
    write_run(tmp_path)
    log = (tmp_path / "run.log").read_text().replace(line, renamed)
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(post.MeasurementError):
        post.figures(tmp_path)


def test_garbled_case_fails(tmp_path):
    write_run(tmp_path)
    shutil.copy(os.path.join(CASES, "conversion_garbled", "run.log"), tmp_path / "run.log")
    with pytest.raises(post.MeasurementError):
        post.figures(tmp_path)


def edit_table(folder, change):
    """Rewrite tran.txt in folder with change(rows), header row included."""
    path = folder / "tran.txt"
    path.write_text("\n".join(change(path.read_text().splitlines())))


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path)
    edit_table(tmp_path, lambda rows: rows[:5] + [rows[5].replace("e", "q", 1)] + rows[6:])
    with pytest.raises(post.MeasurementError):
        post.figures(tmp_path)


def test_time_running_backwards_fails(tmp_path):
    write_run(tmp_path)
    edit_table(tmp_path, lambda rows: rows[:10] + [rows[11], rows[10]] + rows[12:])
    with pytest.raises(post.MeasurementError):
        post.figures(tmp_path)


def test_repeated_time_point_is_kept(tmp_path):
    write_run(tmp_path)
    edit_table(tmp_path, lambda rows: rows[:11] + [rows[10]] + rows[11:])
    assert post.figures(tmp_path)["supply_current_ua"] == pytest.approx(3.0, rel=1e-3)


def test_unfinished_conversion_fails(tmp_path):
    write_run(tmp_path)
    done = post.COLUMNS.index("done")

    def clear_done(rows):
        cleared = [row.split() for row in rows[1:]]
        return [rows[0]] + [" ".join(row[:done] + ["0"] + row[done + 1:]) for row in cleared]

    edit_table(tmp_path, clear_done)
    with pytest.raises(post.MeasurementError):
        post.figures(tmp_path)


def test_main_exits_nonzero_on_bad_folder(tmp_path, capsys):
    assert post.main(["conversion_post.py", str(tmp_path)]) == 1
