"""Marker layers that Magic leaves out of an IHP SG13G2 GDS, added in place."""

import argparse
import pathlib
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


class MarkError(RuntimeError):
    pass


def add_rhigh_marks(layout):
    """nSD and EXTBlock over each pSD shape that holds a poly resistor body; returns their count.

    Every poly resistor in the core is an rhigh, which the kit's PCell draws under pSD, nSD and
    EXTBlock alike.
    """
    top = layout.top_cell()
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    marks = psd.interacting(bodies).merged()
    if bodies.count() and marks.is_empty():
        raise MarkError("poly resistors without pSD over them")
    for layer in (NSD, EXTBLOCK):
        top.shapes(layout.layer(*layer)).insert(marks)
    return marks.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"gds_marks: {args.gds} is missing", file=sys.stderr)
        return 1
    layout = db.Layout()
    try:
        layout.read(str(args.gds))
        count = add_rhigh_marks(layout)
    except (RuntimeError, MarkError) as error:
        print(f"gds_marks: {error}", file=sys.stderr)
        return 1
    layout.write(str(args.gds))
    print(f"{count} rhigh marks added to {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
