# ----------------------------------------------------------------------------
# array_caps.py  Extracted capacitances of int1's sampling array
# ----------------------------------------------------------------------------
# Run as python3 layout/array_caps.py build/extracted/int1.spice.
import re
import sys

# cmim_core at the typical corner, from the kit's capacitors_mod.lib (CJ, CJSW)
# and cornerCAP.lib (cap_carea of cap_typ), with w and l in um
CMIM_AREA_F = 1.5e-15
CMIM_EDGE_F = 40e-18

UNIT_W_UM = 6.0
UNIT_L_UM = 6.0

# bottom-plate nets and their units of Cs, the guard last
GROUPS = [("bs", 1), ("bk0", 1), ("bk1", 2), ("bk2", 4), ("bk3", 8), ("bk4", 16), ("bg", 0.5)]
SIDES = {"p": "n", "n": "p"}

# Units are counted from the model capacitance, where the 2.96 um guard
# reads 0.4978 of a unit.
COUNT_TOLERANCE = 0.01

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", re.IGNORECASE)


class MeasurementError(Exception):
    pass


def bottom_net(group, side):
    """bs + p gives bsp, bk0 + p gives bkp0."""
    return group[:2] + side + group[2:]


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES[match.group(2).lower()]


def cmim(w_um, l_um):
    return CMIM_AREA_F * w_um * l_um + CMIM_EDGE_F * 2 * (w_um + l_um)


UNIT_F = cmim(UNIT_W_UM, UNIT_L_UM)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def read_netlist(path):
    """Model capacitance per (top, bottom), wire capacitance per net pair, and every net."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror}")

    model, wire, nets = {}, {}, set()
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue

        if words[0].lower().startswith("cw"):
            try:
                if len(words) != 4:
                    raise ValueError(line)
                value = number(words[3])
            except ValueError:
                raise MeasurementError(f"line {line_number} is not 'CwN netA netB value': {line}")
            pair = frozenset(words[1:3])
            wire[pair] = wire.get(pair, 0.0) + value
            nets.update(words[1:3])

        elif words[0].lower().startswith("x"):
            terminals = [word for word in words[1:] if "=" not in word]
            nets.update(terminals[:-1])
            if terminals[-1] != "cap_cmim":
                continue
            size = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            try:
                capacitance = cmim(number(size["w"]) / 1e-6, number(size["l"]) / 1e-6)
            except (KeyError, ValueError):
                raise MeasurementError(f"line {line_number} has no readable w and l: {line}")
            plates = tuple(terminals[:2])
            model[plates] = model.get(plates, 0.0) + capacitance

    return model, wire, nets


def wiring(wire, net):
    return sum(value for pair, value in wire.items() if net in pair)


def percent(value, reference):
    return 100.0 * value / reference if reference else 0.0


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def measure(path):
    model, wire, nets = read_netlist(path)

    wanted = [name + side for name in ("top", "sum", "y1") for side in SIDES]
    wanted += [bottom_net(group, side) for side in SIDES for group, _ in GROUPS]
    absent = [net for net in wanted if net not in nets]
    if absent:
        raise MeasurementError("absent from the netlist: " + " ".join(absent))

    groups = {}
    for side, other in SIDES.items():
        top = "top" + side
        for group, units in GROUPS:
            net = bottom_net(group, side)
            found = model.get((top, net), 0.0) / UNIT_F
            if abs(found - units) > COUNT_TOLERANCE:
                raise MeasurementError(f"{net} holds {found:.3f} units of cap_cmim under {top}, "
                                       f"not {units}")
            own_wire = wire.get(frozenset((top, net)), 0.0)
            total = model[(top, net)] + own_wire
            cross = wire.get(frozenset(("top" + other, net)), 0.0)
            groups[net] = {
                "units": units,
                "model_ff": model[(top, net)] * 1e15,
                "wire_ff": own_wire * 1e15,
                "per_unit_ff": total / units * 1e15,
                "wire_per_unit_ff": own_wire / units * 1e15,
                "cross_ff": cross * 1e15,
                "cross_pct": percent(cross, total),
            }
        reference = groups[bottom_net("bs", side)]["per_unit_ff"]
        for group, _ in GROUPS:
            row = groups[bottom_net(group, side)]
            row["deviation_pct"] = percent(row["per_unit_ff"] - reference, reference)

    pairs = {}
    for p_net, n_net in [("sump", "sumn"), ("topp", "topn"), ("y1p", "y1n")] + [
            (bottom_net(group, "p"), bottom_net(group, "n")) for group, _ in GROUPS]:
        p_wiring, n_wiring = wiring(wire, p_net), wiring(wire, n_net)
        pairs[p_net + "/" + n_net] = {
            "p_ff": p_wiring * 1e15,
            "n_ff": n_wiring * 1e15,
            "mismatch_pct": percent(abs(p_wiring - n_wiring), max(p_wiring, n_wiring)),
        }

    def worst(table, key):
        name = max(table, key=lambda net: abs(table[net][key]))
        return abs(table[name][key]), name

    return {
        "groups": groups,
        "pairs": pairs,
        "array_ratio_error_pct": worst(groups, "deviation_pct"),
        "cross_coupling_pct": worst(groups, "cross_pct"),
        "pn_wiring_mismatch_pct": worst(pairs, "mismatch_pct"),
    }


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def report(figures):
    print(f"unit_model_fF = {UNIT_F * 1e15:.3f}")
    print()
    print("net    units  model_fF  wire_fF  per_unit_fF  wire_per_unit_fF  deviation_pct"
          "  cross_fF  cross_pct")
    for net, row in figures["groups"].items():
        print(f"{net:<6s} {row['units']:>5g} {row['model_ff']:>9.2f} {row['wire_ff']:>8.3f} "
              f"{row['per_unit_ff']:>12.3f} {row['wire_per_unit_ff']:>17.4f} "
              f"{row['deviation_pct']:>14.3f} {row['cross_ff']:>9.3f} {row['cross_pct']:>10.3f}")
    print()
    print("pair          P_wiring_fF  N_wiring_fF  mismatch_pct")
    for pair, row in figures["pairs"].items():
        print(f"{pair:<13s} {row['p_ff']:>11.2f} {row['n_ff']:>12.2f} {row['mismatch_pct']:>13.1f}")
    print()

    ratio, ratio_net = figures["array_ratio_error_pct"]
    cross, cross_net = figures["cross_coupling_pct"]
    mismatch, pair = figures["pn_wiring_mismatch_pct"]
    other_top = "top" + SIDES[cross_net[2]]
    print(f"array_ratio_error_pct  = {ratio:.4f}")
    print(f"cross_coupling_pct     = {cross:.4f}")
    print(f"pn_wiring_mismatch_pct = {mismatch:.2f}")
    print(f"worst ratio            {ratio_net}")
    print(f"worst coupling         {cross_net} onto {other_top}")
    print(f"worst wiring           {pair}")


def main(argv):
    if len(argv) != 2:
        print("usage: array_caps.py EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        figures = measure(argv[1])
    except MeasurementError as error:
        print(f"array_caps: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
