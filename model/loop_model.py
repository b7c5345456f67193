# ----------------------------------------------------------------------------
# loop_model.py  Behavioural model of the zoom loop
# ----------------------------------------------------------------------------
"""Cycle-by-cycle model of the coarse SAR and the two fine steps.

Charges are in units of 2*Cs*dV_BE, so one fine cycle integrates
pol*(X - k) plus the offset term. Used to choose a1, a2 and c and to work
through offset cases; it is not the real-number model of the converter.
"""

import argparse

import numpy as np

CYCLES = 40
WEIGHTS = np.arange(CYCLES, 0, -1)
UNITS_ON_NODE = 32.5


def coarse_step(x, offset_steps=0.0):
    """5-bit SAR against (k - 1/2); offset_steps shifts every threshold."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if x - (trial - 0.5) + offset_steps > 0:
            code = trial
    return min(max(code, 1), 30)


def fine_step(x, n, pol, a1=0.5, a2=0.5, c=2.0, dv=0.0424, vos=0.0,
              chop=True, all_units=True):
    """One incremental step; returns the decimated X and the largest |y1| (V).

    vos is the OTA1 offset in volts. With all_units the 31 k units, Cs and Cg
    all sit on the summing node in ph2, so the offset charge does not
    depend on k; otherwise only Cs and the k selected units do.
    """
    y1 = y2 = 0.0
    k = n - 1
    applied = []
    swing = 0.0
    offset = vos / (2 * dv)
    for cycle in range(CYCLES):
        applied.append(k)
        sign = -1 if (chop and cycle % 2) else 1
        units = UNITS_ON_NODE if all_units else 1 + k
        charge = pol * (x - k) + sign * offset * units
        y2 = y2 + a2 * y1
        y1 = y1 + a1 * charge * dv
        swing = max(swing, abs(y1))
        up = (y2 + c * y1 > 0) ^ (pol < 0)
        k = n + 1 if up else n - 1
    ones = np.array([kk == n + 1 for kk in applied])
    return n - 1 + 2 * np.dot(WEIGHTS, ones) / WEIGHTS.sum(), swing


def conversion(x, **kwargs):
    offset_steps = kwargs.pop("offset_steps", 0.0)
    n = coarse_step(x, offset_steps)
    step_a, swing_a = fine_step(x, n, +1, **kwargs)
    step_b, swing_b = fine_step(x, n, -1, **kwargs)
    return n, (step_a + step_b) / 2, max(swing_a, swing_b)


def sweep(points=1301, **kwargs):
    """Worst X error and swing over X from 9.5 to 22.5."""
    worst_error = worst_swing = 0.0
    for x in np.linspace(9.5, 22.5, points):
        _, result, swing = conversion(x, **kwargs)
        worst_error = max(worst_error, abs(result - x))
        worst_swing = max(worst_swing, swing)
    return worst_error, worst_swing


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--points", type=int, default=1301)
    args = parser.parse_args()

    print("coefficients a1 = 0.5, a2 = 0.5, c = 2")
    for dv in (0.0329, 0.0424, 0.0506):
        error, swing = sweep(args.points, dv=dv)
        print(f"  dV_BE = {dv * 1e3:.1f} mV  worst error = {error:.4f}  swing = {swing * 1e3:.1f} mV")

    print("OTA1 offset 5 mV, chopped every cycle, X = 14.06")
    for all_units in (False, True):
        _, result, _ = conversion(14.06, vos=5e-3, all_units=all_units)
        label = "all units on the node" if all_units else "selected units only"
        print(f"  {label:22s} X = {result:.4f}  error = {result - 14.06:+.4f}")

    print("comparator offset in the coarse step, X = 21.2, dV_BE = 32.9 mV")
    for steps in (0.0, 0.3, 0.73):
        n, result, _ = conversion(21.2, dv=0.0329, offset_steps=-steps)
        print(f"  offset {steps:.2f} step  n = {n}  X = {result:.4f}  error = {result - 21.2:+.4f}")


if __name__ == "__main__":
    main()
