# ----------------------------------------------------------------------------
# test_layout_top.py      symmetry of the top cell's LO and IF routes
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import kobolt_layout  # noqa: E402
import primitives  # noqa: E402
import top  # noqa: E402

PAIR_CENTRE = top.PAIR_ORIGIN[0] + 11.075
IF_AXIS     = top.PAIR_ORIGIN[1] - 3.0


@pytest.fixture(scope="module")
def drawn():
    layout, _, cell = kobolt_layout.draw_all()
    return layout, cell


def own_shapes(cell, layer, window):
    """The top cell's own shapes on one layer inside a window, without the blocks."""
    index = cell.layout().layer(*primitives.LAYERS[layer])
    region = db.Region(cell.shapes(index)) & db.Region(window.to_itype(cell.layout().dbu))
    return region.merged()


def mirror_mismatch(region, dbu, axis, about):
    """Area in um^2 by which a region differs from its mirror image about x = axis or y = axis."""
    step = round(2 * axis / dbu)
    if about == "x":
        mirrored = region.transformed(db.Trans(db.Trans.M90, db.Vector(step, 0)))
    else:
        mirrored = region.transformed(db.Trans(db.Trans.M0, db.Vector(0, step)))
    return (region ^ mirrored).area() * dbu * dbu


# routes
def test_gate_drops_are_mirror_images(drawn):
    layout, cell = drawn
    window = db.DBox(PAIR_CENTRE - 5, top.PAIR_ORIGIN[1] + 0.5, PAIR_CENTRE + 5, top.LO_TOP_HEAD - 28.0)
    drops = own_shapes(cell, "met3", window)
    assert drops.count() >= 3
    assert mirror_mismatch(drops, layout.dbu, PAIR_CENTRE, "x") == pytest.approx(0, abs=1e-6)


def test_if_routes_are_mirror_images(drawn):
    layout, cell = drawn
    window = db.DBox(top.PAIR_ORIGIN[0] + 23.0, IF_AXIS - 12, top.RIGHT_EDGE, IF_AXIS + 12)
    for layer in ("met2", "met4"):
        routes = own_shapes(cell, layer, window)
        assert routes.count() >= 2, layer
        assert mirror_mismatch(routes, layout.dbu, IF_AXIS, "y") == pytest.approx(0, abs=1e-6), layer


# the symmetry measure itself
def test_mirror_mismatch_sees_a_lopsided_route():
    dbu = 0.001
    region = db.Region(db.DBox(0, 1, 4, 2).to_itype(dbu)) + db.Region(db.DBox(0, -2, 4, -1).to_itype(dbu))
    assert mirror_mismatch(region, dbu, 0.0, "y") == pytest.approx(0, abs=1e-9)
    region += db.Region(db.DBox(5, 1, 6, 3).to_itype(dbu))
    assert mirror_mismatch(region, dbu, 0.0, "y") == pytest.approx(4.0)
    assert mirror_mismatch(region, dbu, 3.0, "x") > 1.0
