import pytest

db = pytest.importorskip("klayout.db")

from jelwake import gds_marks


def layout_with(psd_boxes, body_boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for box in psd_boxes:
        top.shapes(layout.layer(*gds_marks.PSD)).insert(db.Box(*box))
    for box in body_boxes:
        top.shapes(layout.layer(*gds_marks.POLYRES)).insert(db.Box(*box))
    return layout, top


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def test_marks_cover_only_the_resistor_implant():
    # a pSD box over a resistor body and one over a tap elsewhere
    layout, top = layout_with([(0, 0, 1000, 21000), (5000, 0, 6000, 500)], [(200, 400, 700, 20400)])
    assert gds_marks.add_rhigh_marks(layout) == 1
    for layer in (gds_marks.NSD, gds_marks.EXTBLOCK):
        marks = region(layout, top, layer)
        assert marks.area() == 1000 * 21000
        assert marks.bbox() == db.Box(0, 0, 1000, 21000)


def test_resistor_without_implant_fails():
    layout, _ = layout_with([(5000, 0, 6000, 500)], [(200, 400, 700, 20400)])
    with pytest.raises(gds_marks.MarkError):
        gds_marks.add_rhigh_marks(layout)


def test_missing_gds_fails(tmp_path):
    assert gds_marks.main([str(tmp_path / "none.gds")]) == 1
