import importlib.util
import math
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("draw", ROOT / "layout" / "draw.py")
draw = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(draw)


def layout_of(boxes):
    # boxes as (layer, x0, y0, x1, y1) in um, in one cell
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, x0, y0, x1, y1 in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    return layout, cell


def substrate_tie(x, y):
    return [(draw.ACTIV, x, y, x + 1.0, y + 1.0), (draw.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def test_nmos_active_within_reach():
    layout, cell = layout_of(substrate_tie(0.0, 0.0) + [(draw.ACTIV, 16.0, 0.0, 19.5, 1.0)])
    assert draw.latchup_misses(layout, cell) == []


def test_active_partly_beyond_reach():
    # the near end is 15 um from the tie, the far end 22 um
    layout, cell = layout_of(substrate_tie(0.0, 0.0) + [(draw.ACTIV, 16.0, 0.0, 23.0, 1.0)])
    misses = draw.latchup_misses(layout, cell)
    assert [rule for rule, *_ in misses] == ["LU.b"]
    rule, x, y, far = misses[0]
    assert far == pytest.approx(22.0, abs=1e-3)
    assert 21.0 < x < 23.0 and 0.0 < y < 1.0


def test_well_tie_in_another_well():
    # a P+ active in one NWell and an N+ tie 5 um away in a second NWell
    boxes = [(draw.NWELL, 0.0, 0.0, 10.0, 10.0), (draw.NWELL, 12.0, 0.0, 22.0, 10.0),
             (draw.ACTIV, 2.0, 2.0, 8.0, 4.0), (draw.PSD, 1.8, 1.8, 8.2, 4.2),
             (draw.ACTIV, 13.0, 2.0, 14.0, 3.0)]
    layout, cell = layout_of(boxes)
    misses = draw.latchup_misses(layout, cell)
    assert [rule for rule, *_ in misses] == ["LU.a"]
    assert math.isinf(misses[0][3])


def test_check_stops_the_drawing():
    drawing = draw.Drawing("case")
    for layer, x0, y0, x1, y1 in substrate_tie(0.0, 0.0) + [(draw.ACTIV, 16.0, 0.0, 23.0, 1.0)]:
        drawing.box(layer, x0, y0, x1, y1)
    with pytest.raises(SystemExit, match=r"case: LU.b active at \(\d+\.\d+, 0\.\d+\) is 22.00 um from a tie"):
        draw.check_latchup(drawing)
