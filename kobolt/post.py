# ----------------------------------------------------------------------------
# post.py      figures of the stability and start-up decks
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from kobolt import measure

SUPPLY_SHARE = 0.9


def read_columns(path, count, rows=2):
    """The columns of an ngspice wrdata file written with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise measure.MeasureError(f"{path.name}: {error}") from None
    if data.ndim != 2 or data.shape[0] < rows or data.shape[1] != count:
        raise measure.MeasureError(f"{path.name}: expected {count} columns of data")
    return data.T


def loop_margin(folder, name):
    """Phase margin from the voltage and current injection files of one loop."""
    frequency, drive_re, drive_im, return_re, return_im = read_columns(folder / f"{name}_v.txt", 5)
    frequency_i, probe_re, probe_im = read_columns(folder / f"{name}_i.txt", 3)
    if frequency.shape != frequency_i.shape or np.any(frequency != frequency_i):
        raise measure.MeasureError(f"{name}: the two injections ran at other frequencies")
    gain = measure.loop_gain(drive_re + 1j * drive_im, return_re + 1j * return_im, probe_re + 1j * probe_im)
    return measure.phase_margin(frequency, gain)


def stability(folder):
    margins = {name: loop_margin(folder, name) for name in ("loop_m4", "loop_bias_c0", "loop_bias_c31")}
    for name, (margin, crossing) in margins.items():
        print(f"{name[5:]}_pm_deg = {margin:.4g}")
        print(f"{name[5:]}_ugf_mhz = {crossing / 1e6:.4g}")
    print(f"pm_deg = {min(margin for margin, _ in margins.values()):.4g}")


def startup(folder):
    time, supply, bias, branch = read_columns(folder / "startup.txt", 4)
    current = -branch

    # A start-up that ends in another state than the operating point has not settled.
    _, _, bias_op, branch_op = read_columns(folder / "startup_op.txt", 4, rows=1)
    for name, final, expected in (("V_G", bias[-1], bias_op[0]), ("supply current", current[-1], -branch_op[0])):
        if abs(final - expected) > 0.01 * abs(expected):
            raise measure.MeasureError(f"{name} ends at {final:.4g}, away from its operating point {expected:.4g}")

    reference = measure.crossing_time(time, supply, SUPPLY_SHARE * supply[-1])
    settled = max(measure.settle_time(time, bias, reference), measure.settle_time(time, current, reference))
    print(f"settle_us = {settled * 1e6:.4g}")
    print(f"vg_final = {bias[-1]:.5g}")
    print(f"idd_final_ma = {current[-1] * 1e3:.5g}")


def main(argv):
    posts = {"stability": stability, "startup": startup}
    if len(argv) != 1 or argv[0] not in posts:
        raise SystemExit(f"usage: python3 -m kobolt.post {'|'.join(posts)}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("post: SIGNOFF_DIR not set; run it through signoff")
    posts[argv[0]](Path(folder))


if __name__ == "__main__":
    main(sys.argv[1:])
