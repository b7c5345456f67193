# ----------------------------------------------------------------------------
# test_array_caps.py  Known answers for the sampling array's capacitances
# ----------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import array_caps  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "array_caps")

# 36 um2 of area and 24 um of edge; 17.85 um2 and 17.95 um for the guard
UNIT_FF = 54.96
GUARD_FF = 27.493


def netlist(folder, case):
    """The correctly counted array followed by one case's lines."""
    path = os.path.join(folder, case)
    with open(path, "w") as handle:
        for name in ("array.spice", case):
            with open(os.path.join(CASES, name)) as source:
                handle.write(source.read())
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_array(tmp_path):
    figures = array_caps.measure(netlist(tmp_path, "known.spice"))
    groups = figures["groups"]

    assert array_caps.UNIT_F * 1e15 == pytest.approx(UNIT_FF, abs=1e-9)
    assert groups["bkp2"]["model_ff"] == pytest.approx(4 * UNIT_FF)
    assert groups["bkp2"]["wire_per_unit_ff"] == pytest.approx(1.0992)
    assert groups["bkp2"]["deviation_pct"] == pytest.approx(2.0)
    assert groups["bkp0"]["deviation_pct"] == pytest.approx(0.0, abs=1e-9)
    assert groups["bgp"]["deviation_pct"] == pytest.approx(100 * (2 * GUARD_FF / UNIT_FF - 1))
    assert groups["bgp"]["deviation_pct"] == pytest.approx(0.0473, abs=1e-4)

    # Cs of N carries the wire, so its groups read low
    assert groups["bsn"]["wire_per_unit_ff"] == pytest.approx(2.748)
    assert groups["bkn2"]["deviation_pct"] == pytest.approx(100 * (1 / 1.05 - 1))
    assert groups["bgn"]["deviation_pct"] == pytest.approx(100 * (2 * GUARD_FF / (1.05 * UNIT_FF) - 1))
    assert figures["array_ratio_error_pct"][0] == pytest.approx(100 * (1 - 1 / 1.05))

    assert groups["bkn0"]["cross_pct"] == pytest.approx(1.0)
    assert groups["bkp4"]["deviation_pct"] == pytest.approx(1.0)
    assert groups["bkp4"]["cross_pct"] == pytest.approx(0.5 / 1.01)
    assert figures["cross_coupling_pct"] == (pytest.approx(1.0), "bkn0")

    pairs = figures["pairs"]
    assert pairs["sump/sumn"]["mismatch_pct"] == pytest.approx(25.0)
    assert pairs["y1p/y1n"]["mismatch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert pairs["topp/topn"]["p_ff"] == pytest.approx(13.74)
    assert pairs["topp/topn"]["n_ff"] == pytest.approx(7.1448)
    assert pairs["topp/topn"]["mismatch_pct"] == pytest.approx(100 * (1 - 7.1448 / 13.74))
    assert pairs["bsp/bsn"]["mismatch_pct"] == pytest.approx(100.0)


def test_printed_figures(tmp_path, capsys):
    assert array_caps.main(["array_caps.py", netlist(tmp_path, "known.spice")]) == 0
    printed = capsys.readouterr().out
    assert "array_ratio_error_pct  = 4.7619\n" in printed
    assert "cross_coupling_pct     = 1.0000\n" in printed
    assert "bkn0 onto topp" in printed


# ----------------------------------------------------------------------------
# Worst in both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case, ratio, coupling", [
    ("ratio_first.spice", "bkp1", "bkn1"),
    ("ratio_second.spice", "bkn3", "bkp0"),
])
def test_worst_ratio_and_coupling(tmp_path, case, ratio, coupling):
    figures = array_caps.measure(netlist(tmp_path, case))
    assert figures["array_ratio_error_pct"] == (pytest.approx(3.0), ratio)
    assert figures["cross_coupling_pct"] == (pytest.approx(2.0), coupling)


@pytest.mark.parametrize("case, mismatch, pair", [
    ("wiring_first.spice", 25.0, "sump/sumn"),
    ("wiring_second.spice", 20.0, "y1p/y1n"),
])
def test_worst_wiring(tmp_path, case, mismatch, pair):
    figures = array_caps.measure(netlist(tmp_path, case))
    assert figures["pn_wiring_mismatch_pct"] == (pytest.approx(mismatch), pair)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def test_missing_file(tmp_path, capsys):
    assert array_caps.main(["array_caps.py", str(tmp_path / "int1.spice")]) == 1
    assert "can't read" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["garbled_words.spice", "garbled_value.spice"])
def test_garbled_line(case):
    with pytest.raises(array_caps.MeasurementError, match="line 2 "):
        array_caps.measure(os.path.join(CASES, case))


def test_missing_net(tmp_path):
    with pytest.raises(array_caps.MeasurementError, match="absent from the netlist: y1n$"):
        array_caps.measure(netlist(tmp_path, "missing_net.spice"))


def test_wrong_unit_count(tmp_path):
    with pytest.raises(array_caps.MeasurementError, match="bkp2 holds 5.000 units .* not 4"):
        array_caps.measure(netlist(tmp_path, "wrong_count.spice"))
