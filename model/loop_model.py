# ----------------------------------------------------------------------------
# loop_model.py  Behavioural model of the zoom loop
# ----------------------------------------------------------------------------
"""Cycle-by-cycle model of the coarse SAR and the two fine steps.

Charges are in units of 2*Cs*dV_BE, so one fine cycle integrates
pol*(X - k) plus the offset term. Used to choose a1, a2 and c, to work
through offset cases and, with the temperature equation below, by the
model bench; it is not the real-number model of the converter.
"""

import argparse

import numpy as np

CYCLES = 40
WEIGHTS = np.arange(CYCLES, 0, -1)
UNITS_ON_NODE = 32.5
TRIM_C = 30.0


def coarse_step(x, offset_steps=0.0):
    """5-bit SAR against (k - 1/2); offset_steps shifts every threshold."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if x - (trial - 0.5) + offset_steps > 0:
            code = trial
    return min(max(code, 1), 30)


def coarse_offset(vcmp, a1=0.5, dv=0.0424):
    """Comparator offset at y1 (V) in coarse steps, where y1 = a1 dV_BE (X - k + 1/2)."""
    return vcmp / (a1 * dv)


def fine_step(x, n, pol, a1=0.5, a2=0.5, c=2.0, dv=0.0424, vos=0.0,
              chop=True, all_units=True, vcmp=0.0):
    """One incremental step; returns the decimated X and the largest |y1| (V).

    vos is the OTA1 offset in volts. With all_units the 31 k units, Cs and Cg
    all sit on the summing node in ph2, so the offset charge does not
    depend on k; otherwise only Cs and the k selected units do. vcmp is the
    comparator offset referred to y1: bs is 1 when y2 + c (y1 + vcmp) > 0.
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
        up = (y2 + c * (y1 + vcmp) > 0) ^ (pol < 0)
        k = n + 1 if up else n - 1
    ones = np.array([kk == n + 1 for kk in applied])
    return n - 1 + 2 * np.dot(WEIGHTS, ones) / WEIGHTS.sum(), swing


def conversion(x, offset_steps=None, **kwargs):
    """n, X and swing of one conversion; the coarse offset follows vcmp unless given."""
    if offset_steps is None:
        offset_steps = coarse_offset(kwargs.get("vcmp", 0.0), kwargs.get("a1", 0.5),
                                     kwargs.get("dv", 0.0424))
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


# ----------------------------------------------------------------------------
# Temperature from X
# ----------------------------------------------------------------------------
def mu(x, alpha):
    return alpha / (x + alpha)


def temperature(x, alpha, a, b, c2):
    """T = A mu - B, corrected by c2 (A mu - B)^2."""
    linear = a * mu(x, alpha) - b
    return linear + c2 * linear ** 2


def fit_at_alpha(temps, x, alpha):
    """A, B and c2 of the least-squares fit of T against mu for one alpha."""
    p2, p1, p0 = np.polyfit(mu(np.asarray(x), alpha), temps, 2)
    # T = c2 A^2 mu^2 + A (1 - 2 c2 B) mu + c2 B^2 - B, solved for A, B, c2
    discriminant = p1 ** 2 - 4 * p0 * p2
    if discriminant <= 0 or p1 <= 0:
        raise ValueError(f"alpha {alpha}: no rising curve fits (p1 {p1}, p2 {p2})")
    a = np.sqrt(discriminant)
    b = -2 * a * p0 / (a + p1)
    return a, b, p2 / a ** 2


def fit_constants(temps, x, alphas=np.linspace(5.0, 40.0, 351)):
    """alpha, A, B and c2 with the smallest worst error over one die's sweep."""
    temps = np.asarray(temps, dtype=float)
    x = np.asarray(x, dtype=float)
    if temps.size < 4 or temps.shape != x.shape:
        raise ValueError("need four or more temperatures with one X each")

    def worst(alpha):
        try:
            constants = fit_at_alpha(temps, x, alpha)
        except ValueError:
            return np.inf
        return np.max(np.abs(temperature(x, alpha, *constants) - temps))

    # coarse grid, then golden-section search around its best point
    costs = [worst(alpha) for alpha in alphas]
    if not np.isfinite(np.min(costs)):
        raise ValueError("no alpha gives a rising curve")
    best = alphas[np.argmin(costs)]
    step = alphas[1] - alphas[0]
    low, high = best - step, best + step
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if worst(left) < worst(right):
            high = right
        else:
            low = left
    alpha = (low + high) / 2
    return (alpha,) + tuple(fit_at_alpha(temps, x, alpha))


def trim_alpha(x_trim, a, b, c2, t_trim=TRIM_C):
    """alpha that maps the die's X at t_trim onto t_trim exactly."""
    linear = t_trim if c2 == 0 else (np.sqrt(1 + 4 * c2 * t_trim) - 1) / (2 * c2)
    m = (linear + b) / a
    if not 0 < m < 1:
        raise ValueError(f"trim at {t_trim} C needs mu = {m}")
    return m * x_trim / (1 - m)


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
