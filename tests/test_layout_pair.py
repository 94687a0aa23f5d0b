# ----------------------------------------------------------------------------
# test_layout_pair.py      diffusion lengths and symmetry of the pair's row
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import pair  # noqa: E402

MATCHED = "ABR"
FINGERS = 8


def diffusion_lengths(row):
    """(sa, sb) of every finger, keyed by its letter: diffusion from the gate to the island edge, left and right."""
    pitch = pair.FINGER_LENGTH + pair.ISLAND_GAP
    lengths = {}
    for island in row:
        fingers = island[1::2]
        for index, finger in enumerate(fingers):
            left = pair.ISLAND_END + index * pitch
            right = pair.ISLAND_END + (len(fingers) - 1 - index) * pitch
            lengths.setdefault(finger, []).append((round(left, 6), round(right, 6)))
    return lengths


def matched_lengths(row):
    """The one (sa, sb) that every finger of M1, M2 and MR has; fails on any other row.

    The kit's model takes sa and sb symmetrically, so a finger and its mirror
    image count as equal.
    """
    lengths = diffusion_lengths(row)
    missing = [finger for finger in MATCHED if finger not in lengths]
    assert not missing, f"no finger {', '.join(missing)} in the row"
    pairs = {finger: {tuple(sorted(each)) for each in lengths[finger]} for finger in MATCHED}
    found = set().union(*pairs.values())
    assert len(found) == 1, f"fingers differ in (sa, sb): {pairs}"
    return found.pop()


def finger_centres(row):
    """x of every finger's gate centre, keyed by its letter, with the dummy poly at each break."""
    pitch = pair.FINGER_LENGTH + pair.ISLAND_GAP
    centres = {}
    x = pair.FINGER_LENGTH + pair.ISLAND_FIELD
    for island in row:
        fingers = island[1::2]
        for index, finger in enumerate(fingers):
            centres.setdefault(finger, []).append(x + pair.ISLAND_END + index * pitch + pair.FINGER_LENGTH / 2)
        x += 2 * pair.ISLAND_END + len(fingers) * pair.FINGER_LENGTH + (len(fingers) - 1) * pair.ISLAND_GAP
        x += 2 * pair.ISLAND_FIELD + pair.FINGER_LENGTH
    return centres, x - pair.ISLAND_FIELD


# drawn row
def test_every_matched_finger_has_the_same_diffusion_lengths():
    lengths = diffusion_lengths(pair.PAIR_ROW)
    assert [len(lengths.get(finger, [])) for finger in MATCHED] == [FINGERS] * 3
    end, inner = pair.ISLAND_END, pair.ISLAND_END + pair.FINGER_LENGTH + pair.ISLAND_GAP
    assert matched_lengths(pair.PAIR_ROW) == pytest.approx((end, inner))
    assert matched_lengths(pair.PAIR_ROW) == pytest.approx((0.30, 0.85))


def test_centroids_at_the_centre_and_turn_swaps_m1_with_m2():
    centres, width = finger_centres(pair.PAIR_ROW)
    for finger in MATCHED:
        assert sum(centres[finger]) / len(centres[finger]) == pytest.approx(width / 2, abs=1e-6)
    swap = {"A": "B", "B": "A", "ifp": "ifn", "ifn": "ifp"}
    turned = [tuple(swap.get(item, item) for item in reversed(island)) for island in reversed(pair.PAIR_ROW)]
    assert turned == pair.PAIR_ROW


# known answers of the helpers
def test_lengths_of_one_switch_island():
    lengths = diffusion_lengths([("ifp", "A", "cs", "B", "ifn")])
    assert lengths == {"A": [(0.30, 0.85)], "B": [(0.85, 0.30)]}


# garbled rows
@pytest.mark.parametrize("row", [
    [("ifp", "A", "cs", "B", "ifn"), ("vss", "R", "vrep"), ("vrep", "R", "vss")],
    [("ifp", "A", "cs", "B", "ifn"), ("vss", "R", "vrep", "R", "vss"), ("vss", "R", "vrep")],
    [("ifp", "A", "cs", "B", "ifn"), ("vss", "R", "vrep", "R", "vrep", "R", "vss")],
], ids=["replica_alone", "one_replica_alone", "three_on_an_island"])
def test_replica_with_other_lengths_fails(row):
    with pytest.raises(AssertionError, match="differ"):
        matched_lengths(row)


def test_row_without_replica_fails():
    with pytest.raises(AssertionError, match="no finger R"):
        matched_lengths([("ifp", "A", "cs", "B", "ifn")])


def test_replica_in_pairs_passes():
    row = [("vss", "D", "vss"), ("ifp", "A", "cs", "B", "ifn"), ("vss", "R", "vrep", "R", "vss")]
    assert matched_lengths(row) == pytest.approx((0.30, 0.85))
