"""Divider sensitivity over input frequency and corner, outside sign-off (make div-sens)."""

import argparse
import re
import sys

from jelwake import ngspice

FIGURES = ("fdiv_ratio", "duty_pct", "idd_div_ma")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default="ss_cold,ff_hot")
    parser.add_argument("--frequencies", default="8e9,10e9,12e9")
    args = parser.parse_args(argv)
    body = (ngspice.ROOT / "benches/div_sens.sp").read_text()
    cells = ngspice.cells(("cml_latch", "c2c"))
    failed = 0
    for corner in args.corners.split(","):
        for fin in args.frequencies.split(","):
            deck = re.sub(r"^\.param fin=.*$", f".param fin={fin}", body, count=1, flags=re.M)
            title, rest = deck.split("\n", 1)
            deck = f"{title}\n{ngspice.header(corner)}\n{cells}\n{rest}"
            folder = ngspice.ROOT / "build/div_sens" / f"{corner}_{float(fin) / 1e9:g}"
            try:
                log = ngspice.run(deck, folder, "div_sens")
            except ngspice.SimulationError as error:
                print(f"{corner} {fin}: {error}")
                failed += 1
                continue
            values = dict(re.findall(r"^(\w+) = (\S+)$", log, flags=re.M))
            print(corner, fin, " ".join(f"{name}={values.get(name, 'missing')}" for name in FIGURES))
            failed += any(name not in values for name in FIGURES)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
