# ----------------------------------------------------------------------------
# post.py      figures of the start-up deck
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


def settling(folder, name, operating_point):
    """Settling time of one start-up run, from the supply reaching 90% of its end value."""
    time, supply, bias, branch = read_columns(folder / name, 4)
    current = -branch

    # A start-up that ends in another state than the operating point has not settled.
    _, _, bias_op, branch_op = operating_point
    for what, final, expected in (("V_G", bias[-1], bias_op[0]), ("supply current", current[-1], -branch_op[0])):
        if abs(final - expected) > 0.01 * abs(expected):
            raise measure.MeasureError(f"{name}: {what} ends at {final:.4g}, away from its operating point {expected:.4g}")

    reference = measure.crossing_time(time, supply, SUPPLY_SHARE * supply[-1])
    return max(measure.settle_time(time, bias, reference), measure.settle_time(time, current, reference)), bias[-1], current[-1]


def startup(folder):
    operating_point = read_columns(folder / "startup_op.txt", 4, rows=1)
    early, vg, idd = settling(folder, "startup.txt", operating_point)
    late, _, _ = settling(folder, "startup_late.txt", operating_point)
    print(f"settle_early_us = {early * 1e6:.4g}")
    print(f"settle_late_us = {late * 1e6:.4g}")
    print(f"settle_us = {max(early, late) * 1e6:.4g}")
    print(f"vg_final = {vg:.5g}")
    print(f"idd_final_ma = {idd * 1e3:.5g}")


def main(argv):
    posts = {"startup": startup}
    if len(argv) != 1 or argv[0] not in posts:
        raise SystemExit(f"usage: python3 -m kobolt.post {'|'.join(posts)}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("post: SIGNOFF_DIR not set; run it through signoff")
    posts[argv[0]](Path(folder))


if __name__ == "__main__":
    main(sys.argv[1:])
