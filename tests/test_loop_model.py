# ----------------------------------------------------------------------------
# test_loop_model.py  Known answers of the behavioural loop model
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop_model as model  # noqa: E402


@pytest.mark.parametrize("x, n", [(14.19, 14), (14.45, 14), (14.55, 15), (21.6, 22), (9.8, 10)])
def test_coarse_step_rounds(x, n):
    assert model.coarse_step(x) == n


def test_conversion_known_answer():
    n, result, swing = model.conversion(14.19)
    assert n == 14
    assert result == pytest.approx(14.19, abs=0.005)
    assert 0.005 < swing < 0.1


def test_step_b_is_negative_feedback():
    # a step B run with the step A rule would saturate at n + 1 or n - 1
    result, _ = model.fine_step(14.3, 14, -1)
    assert result == pytest.approx(14.3, abs=0.01)


def test_offset_charge_locked_to_chopping():
    _, selected, _ = model.conversion(14.06, vos=5e-3, all_units=False)
    _, every, _ = model.conversion(14.06, vos=5e-3, all_units=True)
    assert selected - 14.06 < -0.02
    assert every == pytest.approx(14.06, abs=0.005)


def test_comparator_offset_pushes_coarse_result():
    assert model.coarse_step(21.2, offset_steps=-0.73) == 20
    assert model.coarse_step(21.2, offset_steps=-0.3) == 21
    assert model.coarse_step(21.2, offset_steps=+0.3) == 21


# ----------------------------------------------------------------------------
# Comparator offset
# ----------------------------------------------------------------------------
def test_coarse_offset_in_steps():
    # 5 mV at y1 with a1 = 0.5 and dV_BE = 32.9 mV
    assert model.coarse_offset(5e-3, dv=0.0329) == pytest.approx(0.304, abs=0.001)
    assert model.coarse_offset(-5e-3, dv=0.0329) == pytest.approx(-0.304, abs=0.001)


def test_comparator_offset_moves_coarse_result_both_ways():
    up, _, _ = model.conversion(21.2, dv=0.0329, vcmp=12e-3)
    down, _, _ = model.conversion(21.2, dv=0.0329, vcmp=-12e-3)
    assert (up, down) == (22, 20)


def test_small_comparator_offset_is_absorbed():
    for vcmp in (-4e-3, 4e-3):
        n, result, _ = model.conversion(21.2, dv=0.0329, vcmp=vcmp)
        assert n == 21
        assert result == pytest.approx(21.2, abs=0.005)


def test_large_comparator_offset_breaks_the_fine_step():
    # 1.2 steps puts X outside the fine step's range
    _, result, _ = model.conversion(21.45, dv=0.0329, vcmp=-1.2 * 0.5 * 0.0329)
    assert abs(result - 21.45) > 0.3


# ----------------------------------------------------------------------------
# Temperature equation
# ----------------------------------------------------------------------------
def test_temperature_known_answer():
    # mu = 11/25 = 0.44, A mu - B = 29.84
    assert model.temperature(14.0, 11.0, 686.0, 272.0, 0.0) == pytest.approx(29.84, abs=1e-9)
    assert model.temperature(14.0, 11.0, 686.0, 272.0, 1e-3) == pytest.approx(29.84 + 0.8904256, abs=1e-6)


def test_temperature_falls_with_x():
    assert model.temperature(21.0, 11.0, 686.0, 272.0, 0.0) < model.temperature(10.0, 11.0, 686.0, 272.0, 0.0)


def test_trim_maps_the_trim_point_exactly():
    for c2 in (0.0, 2e-5, -2e-5):
        alpha = model.trim_alpha(13.94, 686.0, 272.0, c2)
        assert model.temperature(13.94, alpha, 686.0, 272.0, c2) == pytest.approx(30.0, abs=1e-9)


def test_trim_follows_a_die_that_reads_cold():
    # a higher X at 30 C needs a larger alpha
    assert model.trim_alpha(14.1, 686.0, 272.0, 0.0) > model.trim_alpha(13.9, 686.0, 272.0, 0.0)


def synthetic_x(temps, alpha, a, b, c2):
    linear = (np.sqrt(1 + 4 * c2 * temps) - 1) / (2 * c2)
    m = (linear + b) / a
    return alpha * (1 / m - 1)


def test_fit_recovers_constants():
    temps = np.arange(-40.0, 90.0, 5.0)
    x = synthetic_x(temps, 10.9, 686.0, 272.0, 4e-5)
    alpha, a, b, c2 = model.fit_constants(temps, x)
    assert model.temperature(x, alpha, a, b, c2) == pytest.approx(temps, abs=1e-3)
    assert c2 == pytest.approx(4e-5, rel=0.05)


def test_fit_refuses_a_short_sweep():
    with pytest.raises(ValueError):
        model.fit_constants([0.0, 30.0, 60.0], [16.0, 14.0, 12.0])
