"""How far N+ active outside NWell lies from a substrate tie in an IHP SG13G2 GDS.

Latch-up rule LU.b of the kit allows 20 um from any part of such active to a tie (pSD active
outside NWell). The kit's deck passes a whole active shape once one end of it is near a tie, so a
long device can pass there and still break the rule; this measures every part of every shape.
"""

import argparse
import pathlib
import sys

import klayout.db as db

from jelwake.gds_marks import PSD

ACTIV = (1, 0)
NWELL = (31, 0)
REACH_UM = 20.0
# the reach is grown with a 64-sided disc drawn inside the circle, at most 0.12% short of it,
# so a part is never passed that lies farther than the reach
DISC_SIDES = 64
# the farthest distance is bisected to this, in um
STEP_UM = 0.005


class ReachError(RuntimeError):
    pass


def actives_and_ties(layout):
    """N+ active outside NWell and the substrate ties, both merged."""
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ReachError(f"{len(tops)} top cells, expected one")
    top = tops[0]

    def merged(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    activ, psd, nwell = merged(ACTIV), merged(PSD), merged(NWELL)
    nact = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nact.is_empty():
        raise ReachError("no N+ active outside NWell to judge")
    if ties.is_empty():
        raise ReachError("no substrate tie")
    return nact, ties


def beyond(nact, ties, reach_um, dbu):
    """The parts of nact that lie farther than reach_um from every tie."""
    r = round(reach_um / dbu)
    disc = db.Polygon.ellipse(db.Box(-r, -r, r, r), DISC_SIDES)
    # convex pieces, so that each sum with the disc is exact
    grown = ties.decompose_convex_to_region().minkowski_sum(disc).merged()
    return nact - grown


def farthest_um(nact, ties, dbu):
    """The least reach that leaves no part of nact beyond it, to STEP_UM."""
    box = (nact + ties).bbox()
    near, far = 0.0, (box.width() + box.height()) * dbu
    while far - near > STEP_UM:
        middle = (near + far) / 2.0
        if beyond(nact, ties, middle, dbu).is_empty():
            far = middle
        else:
            near = middle
    return far


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--reach", type=float, default=REACH_UM, help="um, default %(default)s")
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"tie_reach: {args.gds} is missing", file=sys.stderr)
        return 1
    layout = db.Layout()
    try:
        layout.read(str(args.gds))
        nact, ties = actives_and_ties(layout)
    except RuntimeError as error:  # ReachError included
        print(f"tie_reach: {args.gds}: {error}", file=sys.stderr)
        return 1
    dbu = layout.dbu
    parts = beyond(nact, ties, args.reach, dbu)
    for part in parts.each():
        box = part.bbox().to_dtype(dbu)
        print(f"LU.b: N+ active farther than {args.reach:g} um from a substrate tie at "
              f"({box.center().x:g}, {box.center().y:g}), part {box}")
    worst = farthest_um(nact, ties, dbu)
    print(f"farthest N+ active outside NWell from a substrate tie: {worst:.2f} um "
          f"(at most {args.reach:g} um)")
    return 0 if parts.is_empty() else 1


if __name__ == "__main__":
    sys.exit(main())
