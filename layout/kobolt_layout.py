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


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(cell, folder):
    path = folder / f"{cell.name}.gds"
    cell.write(str(path))
    print(f"{path.relative_to(ROOT)}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


def main():
    folder = ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    blocks = (draw_gm, draw_pair, draw_lo, draw_vgbias, draw_load)

    # each block alone, then the top with its own copies of them
    for draw in blocks:
        layout = new_layout()
        write(draw(layout), folder)
    layout = new_layout()
    cells = {cell.name: cell for cell in (draw(layout) for draw in blocks)}
    write(draw_top(layout, cells), folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
