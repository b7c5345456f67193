# ----------------------------------------------------------------------------
# tie_distance.py  Farthest N+ active from a substrate tie
# ----------------------------------------------------------------------------
# Run as python3 layout/tie_distance.py LAYOUT.gds LIMIT_UM.
import math
import os
import sys

import klayout.db as db

# kit layers as (layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# The circle's points lie on it, so a reach is never overstated.
CIRCLE_POINTS = 256
RESOLUTION_UM = 0.002


class MeasurementError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def read_layout(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"can't read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasurementError(f"can't read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasurementError(f"{path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def diffusions(layout, cell):
    """N+ active outside NWell and the substrate ties, as the kit's deck derives them."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) - region(layout, cell, NWELL)
    n_active = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if n_active.is_empty():
        raise MeasurementError("no N+ active outside NWell")
    if ties.is_empty():
        raise MeasurementError("no substrate tie")
    return n_active, ties.merged()


# ----------------------------------------------------------------------------
# Distance
# ----------------------------------------------------------------------------
def beyond(n_active, ties, radius_um, dbu):
    """Parts of N+ active farther than radius_um from every tie."""
    radius = radius_um / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * index / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * index / CIRCLE_POINTS)))
                         for index in range(CIRCLE_POINTS)])
    return n_active - ties.minkowski_sum(circle).merged()


def measure(path, limit_um):
    layout, cell = read_layout(path)
    n_active, ties = diffusions(layout, cell)
    dbu = layout.dbu

    near, far = 0.0, cell.dbbox().width() + cell.dbbox().height()
    while far - near > RESOLUTION_UM:
        middle = (near + far) / 2
        if beyond(n_active, ties, middle, dbu).is_empty():
            far = middle
        else:
            near = middle

    farthest = beyond(n_active, ties, near, dbu)
    place = max(farthest.each(), key=lambda polygon: polygon.area()).bbox().center().to_dtype(dbu)
    return {"tie_distance_um": far, "farthest_at": (place.x, place.y),
            "parts_beyond": beyond(n_active, ties, limit_um, dbu).count(), "limit_um": limit_um}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def main(argv):
    if len(argv) != 3:
        print("usage: tie_distance.py LAYOUT.gds LIMIT_UM", file=sys.stderr)
        return 2
    try:
        limit_um = float(argv[2])
    except ValueError:
        print(f"tie_distance: the limit is no number: {argv[2]}", file=sys.stderr)
        return 2
    try:
        figures = measure(argv[1], limit_um)
    except MeasurementError as error:
        print(f"tie_distance: {error}", file=sys.stderr)
        return 1

    x, y = figures["farthest_at"]
    print(f"tie_distance_um = {figures['tie_distance_um']:.3f}")
    print(f"farthest_at     = ({x:.3f}, {y:.3f})")
    print(f"parts_beyond    = {figures['parts_beyond']}")
    print(f"limit_um        = {limit_um:g}")
    if figures["tie_distance_um"] > limit_um:
        print(f"tie_distance: N+ active lies {figures['tie_distance_um']:.3f} um from the nearest "
              f"substrate tie, over {limit_um:g} um", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
