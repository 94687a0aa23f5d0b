# ----------------------------------------------------------------------------
# test_layout_vgbias.py      diffusion lengths of the bias generator's rows
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "kobolt_vgbias.sp"

sys.path.insert(0, str(ROOT / "layout"))
import vgbias  # noqa: E402


def diffusion_lengths(row, size):
    """(sa, sb) of every finger, keyed by its device: diffusion from the gate to the island edge, left and right."""
    pitch = size["length"] + size["gap"]
    lengths = {}
    for island in row:
        fingers = island[1::2]
        for index, finger in enumerate(fingers):
            left = size["end"] + index * pitch
            right = size["end"] + (len(fingers) - 1 - index) * pitch
            lengths.setdefault(finger, []).append((round(left, 6), round(right, 6)))
    return lengths


def matched_lengths(row, size, devices):
    """The one (sa, sb) that every finger of the devices has; fails on any other row.

    The kit's model takes sa and sb symmetrically, so a finger and its mirror
    image count as equal.
    """
    lengths = diffusion_lengths(row, size)
    missing = [device for device in devices if device not in lengths]
    assert not missing, f"no finger of {', '.join(missing)} in the row"
    pairs = {device: {tuple(sorted(each)) for each in lengths[device]} for device in devices}
    found = set().union(*pairs.values())
    assert len(found) == 1, f"fingers differ in (sa, sb): {pairs}"
    return found.pop()


# drawn rows
@pytest.mark.parametrize("group", sorted(vgbias.MATCHED))
def test_every_matched_finger_has_the_same_diffusion_lengths(group):
    row, size, devices = vgbias.MATCHED[group]
    end, inner = size["end"], size["end"] + size["length"] + size["gap"]
    assert matched_lengths(row, size, devices) == pytest.approx((end, inner))


def schematic_fingers():
    """nf of every device in cells/kobolt_vgbias.sp, 1 where none is given."""
    counts = {}
    for line in SCHEMATIC.read_text().splitlines():
        if line.startswith("x"):
            words = line.split("$")[0].split()
            sizes = dict(word.split("=") for word in words if "=" in word)
            counts[words[0]] = int(sizes.get("nf", 1))
    return counts


def test_finger_counts_follow_the_schematic():
    counts = schematic_fingers()
    assert all(device in counts for group in vgbias.MATCHED.values() for device in group[2])
    for row, size, _ in vgbias.MATCHED.values():
        for device, fingers in diffusion_lengths(row, size).items():
            if device in counts:
                assert len(fingers) == counts[device], device


def test_mirror_row_has_dummies_at_both_ends():
    assert vgbias.MIRROR_ROW[0][1] == vgbias.MIRROR_ROW[-1][1] == "dummy"
    assert all(island[1] != "dummy" for island in vgbias.MIRROR_ROW[1:-1])


# garbled rows
def test_mirror_unit_alone_on_an_island_fails():
    row = vgbias.MIRROR_ROW[:-1] + [("tail", "xtail", "vdd")]
    with pytest.raises(AssertionError, match="differ"):
        matched_lengths(row, vgbias.MIRROR_ISLAND, ("xpref", "xtail"))


def test_pair_finger_inside_a_longer_island_fails():
    row = [("amp_a", "xinm", "tail", "xinp", "amp_b", "xinp", "tail", "xinm", "amp_a")]
    with pytest.raises(AssertionError, match="differ"):
        matched_lengths(row, vgbias.PAIR_ISLAND, ("xinm", "xinp"))


def test_row_without_a_device_fails():
    with pytest.raises(AssertionError, match="no finger of xloadb"):
        matched_lengths([("amp_a", "xloada", "vss", "xloada", "amp_b")], vgbias.LOAD_ISLAND, ("xloada", "xloadb"))
