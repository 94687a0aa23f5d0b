# ----------------------------------------------------------------------------
# test_tester.py      tester procedure on made-up dies
# ----------------------------------------------------------------------------

import pytest

from kobolt import tester

LSB = 0.0100
C = -0.0380                # a design constant for these made-up dies


def die(vrep=0.50, fixed=0.152, lsb=LSB, offset=0.0, floor_clip=False):
    """V_G at each code of a die whose string gives fixed + code * lsb below the tap."""

    def read_vg(code):
        vg = vrep + offset - (fixed + code * lsb)
        return max(vg, 0.005) if floor_clip else vg

    return vrep, read_vg


def reached(vrep, read_vg, code):
    return vrep - read_vg(code)


# known answers
def test_target_is_0294_plus_c():
    assert tester.target_delta(c=0.0) == pytest.approx(0.29389, abs=1e-5)


def test_known_die():
    # target 0.2939 - 0.0380 = 0.2559 V, (0.2559 - 0.152) / 10 mV = 10.39
    assert tester.choose_code(*die(), c=C) == 10


def test_one_lsb_higher_vrep_lowers_code_by_one():
    vrep, _ = die()
    _, read_vg = die()
    assert tester.choose_code(vrep + LSB, read_vg, c=C) == 9
    assert tester.choose_code(vrep - LSB, read_vg, c=C) == 11


# resistor ends and offsets
@pytest.mark.parametrize("scale", [0.86, 1.14])
def test_resistor_ends_land_within_half_lsb(scale):
    vrep, read_vg = die(fixed=0.152 * scale, lsb=LSB * scale)
    code = tester.choose_code(vrep, read_vg, c=C)
    assert 2 <= code <= 29
    assert code == (15 if scale < 1 else 7)
    assert abs(reached(vrep, read_vg, code) - tester.target_delta(C)) <= LSB * scale / 2


@pytest.mark.parametrize("offset, expected", [(-0.021, 8), (0.021, 12)])
def test_three_sigma_offset_is_trimmed_out(offset, expected):
    # an amplifier offset of 3 x 7 mV moves V_G, and the tester reads it
    vrep, read_vg = die(offset=offset)
    code = tester.choose_code(vrep, read_vg, c=C)
    assert abs(reached(vrep, read_vg, code) - tester.target_delta(C)) <= LSB / 2
    assert code == expected


# dies that cannot be trimmed
def test_code_below_zero_is_untrimmable():
    with pytest.raises(tester.Untrimmable) as miss:
        tester.choose_code(*die(fixed=0.275), c=C)
    assert miss.value.nearest == 0


def test_code_above_31_is_untrimmable():
    with pytest.raises(tester.Untrimmable) as miss:
        tester.choose_code(*die(fixed=0.020, lsb=0.0065), c=C)
    assert miss.value.nearest == 31


def test_amplifier_floor_is_untrimmable():
    # the target needs V_G below the amplifier's range, which clips near 5 mV
    with pytest.raises(tester.Untrimmable):
        tester.choose_code(*die(vrep=0.27, fixed=0.152, floor_clip=True), c=C)


# bad readings
@pytest.mark.parametrize("vrep", [None, "0.5V", float("nan"), 1.5, 0.0])
def test_bad_vrep_raises(vrep):
    _, read_vg = die()
    with pytest.raises(tester.ReadingError):
        tester.choose_code(vrep, read_vg, c=C)


@pytest.mark.parametrize("bad", [None, "x", float("inf"), 1.2])
def test_bad_vg_raises(bad):
    vrep, read_vg = die()
    with pytest.raises(tester.ReadingError):
        tester.choose_code(vrep, lambda code: bad if code == 3 else read_vg(code), c=C)


def test_vg_that_does_not_step_raises():
    vrep, read_vg = die()
    with pytest.raises(tester.ReadingError):
        tester.choose_code(vrep, lambda code: read_vg(min(code, 4)), c=C)


def test_vg_that_steps_backwards_raises():
    vrep, read_vg = die()
    with pytest.raises(tester.ReadingError):
        tester.choose_code(vrep, lambda code: read_vg(-code), c=C)


def test_default_constant_is_the_design_value():
    vrep, read_vg = die(fixed=tester.target_delta() - 12 * LSB)
    assert tester.choose_code(vrep, read_vg) == 12
    assert -0.15 < tester.C_DESIGN < -0.06
