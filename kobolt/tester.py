# ----------------------------------------------------------------------------
# tester.py      trim code search at wafer test
# ----------------------------------------------------------------------------

import math

# duty-cycle target
A_LO = 0.5                # LO amplitude at each gate, V
ETA_TARGET = 0.30

# Design value of V_rep - V_T. The tester cannot tell a die's process corner,
# so one value serves every die. It is set so that the trimmed eta of the slow
# and fast corners and of their mismatch samples lies symmetric about 0.30 in
# the trim bench on the extracted pair, not to the typical die's own value.
C_DESIGN = -0.098

# plausible readings at 27 C, 1.8 V
VREP_RANGE = (0.25, 0.85)
VG_FLOOR = 0.02           # lowest output that the bias amplifier still regulates
VG_CEILING = 0.70
LSB_RANGE = (0.004, 0.020)
CODES = 32

# The vg port reaches V_G through 20 kohm, so a 200 pF probe settles with a
# 4 us time constant. Each reading is taken this long after its code is set.
SETTLE_PER_CODE = 20e-6   # s


class ReadingError(ValueError):
    """A reading is missing, garbled or implausible: the test insertion failed."""


class Untrimmable(ValueError):
    """The die needs a code outside 0 to 31. nearest is the end code it would get."""

    def __init__(self, message, nearest):
        super().__init__(message)
        self.nearest = nearest


def target_delta(c=C_DESIGN, eta=ETA_TARGET, amplitude=A_LO):
    """V_rep - V_G that gives eta, from eta = 1/2 - arcsin((V_T - V_G)/A)/pi."""
    return amplitude * math.sin(math.pi * (0.5 - eta)) + c


def _reading(value, low, high, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ReadingError(f"{what} reading {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ReadingError(f"{what} reading is {value}")
    if not low <= value <= high:
        raise ReadingError(f"{what} reading {value:.4f} V lies outside {low} to {high} V")
    return value


def choose_code(vrep, read_vg, c=C_DESIGN):
    """Step the code up from 0 and return the one whose measured vrep - vg lies nearest the target.

    read_vg(code) returns V_G at that code, read SETTLE_PER_CODE after the code is set.
    Each step must add one LSB to Delta. A reading below VG_FLOOR means the bias
    amplifier has run out of range, so the die cannot be trimmed there.
    """
    vrep = _reading(vrep, *VREP_RANGE, "vrep")
    target = target_delta(c)
    deltas = []
    for code in range(CODES):
        vg = read_vg(code)
        try:
            vg = _reading(vg, VG_FLOOR, VG_CEILING, f"vg at code {code}")
        except ReadingError:
            if vg is not None and isinstance(vg, (int, float)) and math.isfinite(vg) and vg < VG_FLOOR and code > 0:
                raise Untrimmable(f"vg at code {code} is below the amplifier's range", code - 1) from None
            raise
        deltas.append(vrep - vg)
        if code > 0:
            step = deltas[-1] - deltas[-2]
            if not LSB_RANGE[0] <= step <= LSB_RANGE[1]:
                raise ReadingError(f"code {code - 1} to {code} moves vrep - vg by {step * 1e3:.2f} mV")
            if deltas[-1] >= target:
                break
    lsb = (deltas[-1] - deltas[0]) / (len(deltas) - 1) if len(deltas) > 1 else None
    if deltas[0] - target > (lsb or LSB_RANGE[1]) / 2:
        raise Untrimmable(f"vrep - vg at code 0 is {(deltas[0] - target) * 1e3:.1f} mV above the target", 0)
    if target - deltas[-1] > lsb / 2:
        raise Untrimmable(f"vrep - vg at code 31 is {(target - deltas[-1]) * 1e3:.1f} mV below the target", CODES - 1)
    return min(range(len(deltas)), key=lambda code: abs(deltas[code] - target))
