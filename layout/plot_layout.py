# ----------------------------------------------------------------------------
# plot_layout.py      PNG views of the drawn cells
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT   = Path(__file__).resolve().parent.parent
WIDTH  = 600
COLORS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def plot(cell):
    source = ROOT / "build" / "gds" / f"{cell}.gds"
    target = ROOT / "doc" / f"{cell}.png"
    if not source.is_file():
        raise SystemExit(f"plot_layout: {source.relative_to(ROOT)} is missing; run make layout first")
    if not COLORS.is_file():
        raise SystemExit(f"plot_layout: layer colours {COLORS} are missing; set PDK_ROOT")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(source), True)
    if view.cellview(0).layout().cell(cell) is None:
        raise SystemExit(f"plot_layout: {source.relative_to(ROOT)} holds no cell {cell}")
    view.cellview(0).cell_name = cell
    view.load_layer_props(str(COLORS))
    view.max_hier()
    view.zoom_fit()

    # Height follows the cell's aspect ratio, so the whole cell fills the image.
    box = view.cellview(0).cell.dbbox()
    height = max(100, round(WIDTH * box.height() / box.width()))
    view.save_image(str(target), WIDTH, height)
    print(f"{target.relative_to(ROOT)}: {WIDTH} x {height} px, {target.stat().st_size // 1024} kB")


def main(cells):
    if not cells:
        raise SystemExit("usage: plot_layout.py CELL [CELL ...]")
    for cell in cells:
        plot(cell)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
