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
from vgbias import draw_vgbias

ROOT = Path(__file__).resolve().parent.parent


def main():
    folder = ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (draw_gm, draw_pair, draw_lo, draw_vgbias, draw_load):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        path = folder / f"{cell.name}.gds"
        layout.write(str(path))
        print(f"{path.relative_to(ROOT)}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
