# ----------------------------------------------------------------------------
# test_tie_distance.py  Known answers for the substrate-tie distance
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import tie_distance  # noqa: E402

# A strip of N+ active 30 um long, its ties 1 um off either end
STRIP = (0, 0, 30, 0.5)
LEFT_TIE = (-2, 0, -1, 0.5)
RIGHT_TIE = (31, 0, 32, 0.5)


def write(path, n_active=(), ties=(), wells=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    activ, psd, nwell = (layout.layer(*number) for number in (tie_distance.ACTIV, tie_distance.PSD,
                                                               tie_distance.NWELL))
    for x1, y1, x2, y2 in n_active:
        cell.shapes(activ).insert(db.DBox(x1, y1, x2, y2))
    for x1, y1, x2, y2 in ties:
        cell.shapes(activ).insert(db.DBox(x1, y1, x2, y2))
        cell.shapes(psd).insert(db.DBox(x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03))
    for x1, y1, x2, y2 in wells:
        cell.shapes(nwell).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def shifted(box, dy):
    x1, y1, x2, y2 = box
    return (x1, y1 + dy, x2, y2 + dy)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_tie_at_one_end(tmp_path):
    path = write(tmp_path / "one.gds", [STRIP], [LEFT_TIE])
    figures = tie_distance.measure(path, 20)
    assert figures["tie_distance_um"] == pytest.approx(31.0, abs=0.01)
    assert figures["farthest_at"][0] == pytest.approx(30.0, abs=0.01)
    assert figures["parts_beyond"] == 1
    assert tie_distance.main(["tie_distance.py", path, "20"]) == 1


def test_ties_at_both_ends(tmp_path):
    path = write(tmp_path / "both.gds", [STRIP], [LEFT_TIE, RIGHT_TIE])
    figures = tie_distance.measure(path, 20)
    assert figures["tie_distance_um"] == pytest.approx(16.0, abs=0.01)
    assert figures["farthest_at"][0] == pytest.approx(15.0, abs=0.01)
    assert figures["parts_beyond"] == 0
    assert tie_distance.main(["tie_distance.py", path, "20"]) == 0


def test_worst_strip_in_either_order(tmp_path):
    short = [(0, 0, 10, 0.5)]
    long = [shifted((0, 0, 14, 0.5), 100)]
    ties = [LEFT_TIE, shifted(LEFT_TIE, 100)]
    for name, strips in [("short_first.gds", short + long), ("long_first.gds", long + short)]:
        figures = tie_distance.measure(write(tmp_path / name, strips, ties), 20)
        assert figures["tie_distance_um"] == pytest.approx(15.0, abs=0.01)
        assert figures["farthest_at"][1] == pytest.approx(100.25, abs=0.3)


def test_active_in_a_well_is_no_n_active(tmp_path):
    far = (100, 0, 101, 0.5)
    path = write(tmp_path / "well.gds", [STRIP, far], [LEFT_TIE, RIGHT_TIE], [(99, -1, 102, 1.5)])
    assert tie_distance.measure(path, 20)["tie_distance_um"] == pytest.approx(16.0, abs=0.01)


# ----------------------------------------------------------------------------
# Input that must fail
# ----------------------------------------------------------------------------
def test_missing_file(tmp_path):
    assert tie_distance.main(["tie_distance.py", str(tmp_path / "absent.gds"), "20"]) == 1


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    assert tie_distance.main(["tie_distance.py", str(path), "20"]) == 1


def test_no_tie(tmp_path):
    path = write(tmp_path / "untied.gds", [STRIP])
    with pytest.raises(tie_distance.MeasurementError):
        tie_distance.measure(path, 20)


def test_no_n_active(tmp_path):
    path = write(tmp_path / "empty.gds", ties=[LEFT_TIE])
    assert tie_distance.main(["tie_distance.py", path, "20"]) == 1


def test_limit_not_a_number(tmp_path):
    path = write(tmp_path / "both.gds", [STRIP], [LEFT_TIE, RIGHT_TIE])
    assert tie_distance.main(["tie_distance.py", path, "twenty"]) == 2
