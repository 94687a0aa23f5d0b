#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# kobolt_layout.py      drawn cells of the kobolt mixer into build/gds
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

from gm import draw_gm
from lo import draw_lo
from load import draw_load
from pair import draw_pair
from top import draw_top
from vgbias import draw_vgbias

ROOT = Path(__file__).resolve().parent.parent


BLOCKS = (draw_gm, draw_pair, draw_lo, draw_vgbias, draw_load)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def draw_all():
    """The five blocks and the top that places them, in one layout."""
    layout = new_layout()
    cells = {cell.name: cell for cell in (draw(layout) for draw in BLOCKS)}
    return layout, cells, draw_top(layout, cells)


def main():
    folder = ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)

    # Each block's file holds that block alone, and the top's file all six.
    _, cells, top = draw_all()
    for cell in [*cells.values(), top]:
        path = folder / f"{cell.name}.gds"
        cell.write(str(path))
        print(f"{path.relative_to(ROOT)}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
