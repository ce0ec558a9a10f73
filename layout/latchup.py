"""LU.b of the kit's layout rules, read on every part of the N+ active.

LU.b: the space from any part of N+ active outside NWell to a p+ substrate tie
is at most 20 um. The kit's KLayout deck flags an N+ active shape only where no
part of it touches the grown ties, so a long device with a tie at each end
passes there while its middle lies farther than 20 um from both. This check
grows every contacted p+ tie outside NWell by the reach and reports each part of
the N+ active outside NWell that is left over, and the distance from a tie of
the farthest part.

A tie is grown by a 256-sided polygon inside the circle of the reach, so a part
within 1.5 nm of the reach at 20 um may be reported as beyond it, never the
other way round.

usage: latchup.py LAYOUT.gds [REACH_UM]
"""
import sys

import klayout.db as db

# GDS layer and datatype, as the kit's layer table gives them
ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0), (46, 21)
SIDES = 256


def regions(path):
    layout = db.Layout()
    layout.read(path)
    if not layout.top_cells():
        raise ValueError(f"{path}: no cell")
    if len(layout.top_cells()) > 1:
        raise ValueError(f"{path}: more than one top cell")
    top = layout.top_cell()

    def get(gds):
        index = layout.find_layer(*gds)
        if index is None:
            return db.Region()
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        return region

    activ, psd, nwell = get(ACTIV), get(PSD), get(NWELL)
    # the substrate: all that is not NWell or blocked PWell
    substrate = db.Region(top.bbox().enlarged(1, 1)) - nwell - get(PWELL_BLOCK)
    n_active = (activ - psd - get(NSD_BLOCK)) & substrate
    ties = ((activ & psd) & substrate).interacting(get(CONT))
    return n_active.merged(), ties.merged(), layout.dbu


def grow(ties, reach):
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), SIDES)
    return ties.minkowski_sum(circle).merged()


def beyond(n_active, ties, reach):
    return (n_active - grow(ties, reach)).merged()


def farthest(n_active, ties, step=5):
    """The least reach, in database units to within step, that leaves no part over."""
    low, high = 0, 1
    while not beyond(n_active, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > step:
        middle = (low + high) // 2
        if beyond(n_active, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    reach_um = float(argv[2]) if len(argv) == 3 else 20.0
    try:
        n_active, ties, dbu = regions(argv[1])
    except (RuntimeError, ValueError, OSError) as error:
        print(f"LU.b: cannot read the layout: {error}", file=sys.stderr)
        return 2
    if n_active.is_empty():
        print("LU.b: no N+ active outside NWell, nothing to judge", file=sys.stderr)
        return 2
    if ties.is_empty():
        print("LU.b: N+ active outside NWell and no contacted p+ tie", file=sys.stderr)
        return 1
    reach = round(reach_um / dbu)
    far = farthest(n_active, ties) * dbu
    print(f"LU.b: the farthest part of the N+ active outside NWell lies {far:.2f} um from a contacted p+ tie; "
          f"at most {reach_um:g} um allowed")
    parts = list(beyond(n_active, ties, reach).each())
    for part in parts:
        box = part.bbox()
        centre = box.center()
        print(f"  beyond {reach_um:g} um: {box.width() * dbu:.2f} by {box.height() * dbu:.2f} um "
              f"at ({centre.x * dbu:.2f}, {centre.y * dbu:.2f})")
    print(f"LU.b: {len(parts)} parts beyond reach" if parts else "LU.b: pass")
    return 1 if parts else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
