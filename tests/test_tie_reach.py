import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from jelwake import tie_reach

ROOT = Path(__file__).resolve().parents[1]
DBU = 0.001


def layout_with(nact=(), ties=(), nwell=()):
    """Boxes in um: N+ active, substrate ties (active under pSD) and NWell."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("core")
    shapes = {layer: top.shapes(layout.layer(*layer)) for layer in (tie_reach.ACTIV, tie_reach.PSD, tie_reach.NWELL)}
    for box in nact:
        shapes[tie_reach.ACTIV].insert(db.DBox(*box))
    for box in ties:
        shapes[tie_reach.ACTIV].insert(db.DBox(*box))
        shapes[tie_reach.PSD].insert(db.DBox(*box))
    for box in nwell:
        shapes[tie_reach.NWELL].insert(db.DBox(*box))
    return layout


def judge(layout, reach=tie_reach.REACH_UM):
    nact, ties = tie_reach.actives_and_ties(layout)
    parts = tie_reach.beyond(nact, ties, reach, DBU)
    return [part.bbox().to_dtype(DBU) for part in parts.each()], tie_reach.farthest_um(nact, ties, DBU)


def test_long_device_with_a_tie_at_one_end():
    # a 1 um by 30 um device whose bottom end is 0.5 um above a tie strip: the kit's deck passes it whole
    parts, worst = judge(layout_with(nact=[(0, 0, 1, 30)], ties=[(-5, -1, 6, -0.5)]))
    assert worst == pytest.approx(30.5, abs=0.02)
    assert len(parts) == 1
    assert parts[0].bottom == pytest.approx(19.5, abs=0.01)
    assert parts[0].top == pytest.approx(30.0, abs=0.001)


def test_ties_at_both_ends():
    parts, worst = judge(layout_with(nact=[(0, 0, 1, 30)], ties=[(-5, -1, 6, -0.5), (-5, 30.5, 6, 31)]))
    assert parts == []
    assert worst == pytest.approx(15.5, abs=0.02)


def test_distance_is_euclidean():
    # small devices off a tie's corner: from 14.5 to 15 um along each axis is 20.5 to 21.2 um away,
    # beyond the reach, though no farther than 15 um along either axis; up to 14.1 um is 19.9 um
    tie = [(-1, -1, 0, 0)]
    parts, worst = judge(layout_with(nact=[(14.5, 14.5, 15, 15)], ties=tie))
    assert parts == [db.DBox(14.5, 14.5, 15, 15)]
    assert worst == pytest.approx(15 * 2 ** 0.5, abs=0.05)
    parts, worst = judge(layout_with(nact=[(13.6, 13.6, 14.1, 14.1)], ties=tie))
    assert parts == []
    assert worst == pytest.approx(14.1 * 2 ** 0.5, abs=0.05)


def test_worst_of_two_devices_in_either_order():
    tie = [(-1, -1, 0, 0)]
    near, far = (0, 5, 1, 6), (0, 25, 1, 26)
    for order in ([near, far], [far, near]):
        parts, worst = judge(layout_with(nact=order, ties=tie))
        assert worst == pytest.approx((26 ** 2 + 1) ** 0.5, abs=0.05)
        assert [part.bottom for part in parts] == [pytest.approx(25.0, abs=0.01)]


def test_active_in_nwell_is_not_judged():
    # an n tap in its well far from any tie, beside a device next to one
    layout = layout_with(nact=[(0, 0, 1, 1), (100, 0, 101, 1)], ties=[(-2, 0, -1, 1)], nwell=[(99, -1, 102, 2)])
    parts, worst = judge(layout)
    assert parts == []
    assert worst == pytest.approx(2.0, abs=0.02)


def test_nothing_to_judge_fails():
    with pytest.raises(tie_reach.ReachError):
        tie_reach.actives_and_ties(layout_with(ties=[(0, 0, 1, 1)]))
    with pytest.raises(tie_reach.ReachError):
        tie_reach.actives_and_ties(layout_with(nact=[(0, 0, 1, 1)]))
    with pytest.raises(tie_reach.ReachError):
        tie_reach.actives_and_ties(db.Layout())


def test_missing_or_garbled_gds_fails(tmp_path):
    assert tie_reach.main([str(tmp_path / "none.gds")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert tie_reach.main([str(garbled)]) == 1


def test_command_reports_the_far_part(tmp_path, capsys):
    gds = tmp_path / "long.gds"
    layout_with(nact=[(0, 0, 1, 30)], ties=[(-5, -1, 6, -0.5)]).write(str(gds))
    assert tie_reach.main([str(gds)]) == 1
    out = capsys.readouterr().out
    assert "at (0.5, 24.75)" in out
    assert "30.50 um" in out


def test_drawn_core():
    gds = ROOT / "build/layout/core.gds"
    assert gds.is_file(), "make layout first"
    assert tie_reach.main([str(gds)]) == 0


def test_drawn_core_without_top_taps_is_reported(tmp_path, capsys):
    # the deliberate test bug, applied to a copy of the layout script and drawn there
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout/core.tcl", tmp_path / "layout/core.tcl")
    patch = ROOT / "tests/faults/layout_no_top_taps.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "layout/core.tcl"],
                   cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, check=True, timeout=300)
    assert tie_reach.main([str(tmp_path / "build/layout/core.gds")]) == 1
    out = capsys.readouterr().out
    assert "at (0, 71.65)" in out
    assert "28.70 um" in out
