# ----------------------------------------------------------------------------
# measure.py      waveform measurements of the kobolt benches
# ----------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(time, values, what):
    time, values = np.asarray(time, float), np.asarray(values)
    if time.ndim != 1 or time.size < 2 or values.shape != time.shape:
        raise MeasureError(f"{what}: time and values must be equal, non-empty rows")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: the waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: time does not increase")
    return time, values


def _resample(time, values, start, stop, points, what):
    time, values = _waveform(time, values, what)
    if start < time[0] - 1e-18 or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"{what}: the window {start:g} to {stop:g} s is not inside the run")
    grid = start + (stop - start) * np.arange(points) / points
    if np.iscomplexobj(values):
        return grid, np.interp(grid, time, values.real) + 1j * np.interp(grid, time, values.imag)
    return grid, np.interp(grid, time, values)


# ----------------------------------------------------------------------------
# tones
# ----------------------------------------------------------------------------

def tone(time, values, frequency, start, stop, points_per_period=64):
    """Complex peak amplitude of the component at frequency over [start, stop].

    The window must hold a whole number of periods, so that other harmonics of the
    same fundamental fall out exactly.
    """
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    points = int(round(periods)) * points_per_period
    grid, samples = _resample(time, values, start, stop, points, f"tone at {frequency:g} Hz")
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def average(time, values, start, stop, points=20000):
    """Mean of values over [start, stop]."""
    _, samples = _resample(time, values, start, stop, points, "average")
    return float(np.mean(samples))


# ----------------------------------------------------------------------------
# duty cycle
# ----------------------------------------------------------------------------

def duty_cycle(biased, zero, lo_frequency, start, periods, floor=1e-9, points_per_period=2000):
    """Switch duty cycle from the common-source current with the drains at +10 mV and at 0 V.

    biased and zero are (time, current) pairs. Their difference leaves the conduction
    current alone, because the gate charge is the same in both runs. The LO is
    sin(2 pi f t) on the M1 side, so M1 conducts about T/4 and M2 about 3T/4 of each
    period. Each switch is read in the half period about its crest, and its time above
    10% of that half period's peak, over the whole period, is its duty cycle. Returns
    the mean over both switches and every period, and the mean of each switch.
    """
    period = 1 / lo_frequency
    stop = start + periods * period
    points = periods * points_per_period
    grid, on = _resample(*biased, start, stop, points, "biased run")
    _, off = _resample(*zero, start, stop, points, "zero run")
    conduction = on - off
    shares = {1: [], 2: []}
    for n in range(periods):
        for switch, crest in ((1, 0.25), (2, 0.75)):
            centre = start + (n + crest) * period
            part = conduction[(grid >= centre - period / 4) & (grid < centre + period / 4)]
            peak = part.max()
            shares[switch].append(0.0 if peak <= floor else np.count_nonzero(part > 0.1 * peak) / points_per_period)
    eta1, eta2 = float(np.mean(shares[1])), float(np.mean(shares[2]))
    return (eta1 + eta2) / 2, eta1, eta2


# ----------------------------------------------------------------------------
# settling and loops
# ----------------------------------------------------------------------------

def settle_time(time, values, reference_time, band=0.01, tail=0.1):
    """Time after reference_time until values stay within band of their final value.

    The last tail share of the run must already lie inside the band, or the run is too
    short to say.
    """
    time, values = _waveform(time, values, "settling")
    final = values[-1]
    outside = np.abs(values - final) > band * abs(final)
    if abs(final) == 0 or np.any(outside[time >= time[-1] - tail * (time[-1] - time[0])]):
        raise MeasureError("the waveform has not settled by the end of the run")
    if reference_time < time[0] or reference_time > time[-1]:
        raise MeasureError("the reference time lies outside the run")
    last = np.nonzero(outside)[0]
    settled = time[last[-1] + 1] if last.size else time[0]
    return max(0.0, settled - reference_time)


def crossing_time(time, values, level):
    """First time at which values rise through level."""
    time, values = _waveform(time, values, "crossing")
    above = np.nonzero(values >= level)[0]
    if not above.size or above[0] == 0:
        raise MeasureError(f"the waveform never rises through {level:g}")
    i = above[0]
    return time[i - 1] + (level - values[i - 1]) * (time[i] - time[i - 1]) / (values[i] - values[i - 1])


def loop_gain(v_drive, v_return, i_probe):
    """Return ratio from a two-injection probe (Middlebrook, in Tian's arrangement).

    v_drive and v_return are the voltages on the driving and returning sides of the
    probe source with the voltage injection on; i_probe is the current through the probe
    source, from the returning to the driving side, with the unit current injected
    into the returning side.
    """
    tv = -np.asarray(v_drive) / np.asarray(v_return)
    ti = np.asarray(i_probe) / (1 - np.asarray(i_probe))
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first downward unity crossing of the loop gain."""
    frequency, gain = _waveform(frequency, gain, "loop gain")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise MeasureError("the loop gain never falls below one")
    i = below[0]
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError("the loop gain is negative at the lowest frequency, so the feedback is positive")
    x0, x1 = np.log(frequency[i - 1]), np.log(frequency[i])
    y0, y1 = np.log(magnitude[i - 1]), np.log(magnitude[i])
    share = y0 / (y0 - y1)
    return float(180 + np.degrees(phase[i - 1] + share * (phase[i] - phase[i - 1]))), float(np.exp(x0 + share * (x1 - x0)))


def lowest_margin(readings, floor):
    """The lowest (margin, crossing, code) of a loop broken at several codes.

    readings holds (code, vg, margin, crossing) for each code, with margin None where
    V_G lay below floor. Such a code is a railed amplifier, not an operating loop, so
    the whole reading fails.
    """
    if not readings:
        raise MeasureError("no code was measured")
    railed = [(code, vg) for code, vg, _, _ in readings if not vg >= floor]
    if railed:
        code, vg = railed[0]
        raise MeasureError(f"V_G is {vg:.3f} V at code {code}, below {floor} V, so the loop there is railed")
    return min((margin, crossing, code) for code, _, margin, crossing in readings)
