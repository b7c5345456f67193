# ----------------------------------------------------------------------------
# test_loop_model.py  Known answers of the behavioural loop model
# ----------------------------------------------------------------------------
import os
import sys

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
