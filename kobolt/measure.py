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


def _at(time, values, instant):
    if np.iscomplexobj(values):
        return np.interp(instant, time, values.real) + 1j * np.interp(instant, time, values.imag)
    return np.interp(instant, time, values)


# ----------------------------------------------------------------------------
# tones
# ----------------------------------------------------------------------------

def tone(time, values, frequency, start, stop):
    """Complex peak amplitude of the component at frequency over [start, stop].

    The window must hold a whole number of periods, so that other harmonics of the
    same fundamental fall out exactly. The product with the phasor is integrated on
    the simulator's own time points, never on a coarser grid, because a grid of a few
    points per IF period folds LO products onto the IF.
    """
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    what = f"tone at {frequency:g} Hz"
    time, values = _waveform(time, values, what)
    if start < time[0] - 1e-18 or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"{what}: the window {start:g} to {stop:g} s is not inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([_at(time, values, start)], values[inside], [_at(time, values, stop)]))
    product = samples * np.exp(-2j * np.pi * frequency * points)
    return 2 * np.trapezoid(product, points) / (stop - start)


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


def lowest_margin(readings, floor, extremes=()):
    """The lowest (margin, crossing, code) of a loop broken at several codes.

    readings holds (code, vg, margin, crossing) for each code. A code other than
    the extremes whose V_G lies below floor asks the amplifier for a railed output,
    not an operating loop, so the whole reading fails. The extreme codes are the
    DAC's own ends and are judged at whatever V_G they give, so each must have a
    margin.
    """
    if not readings:
        raise MeasureError("no code was measured")
    for code, vg, margin, _ in readings:
        if code in extremes:
            if margin is None:
                raise MeasureError(f"code {code} has no phase margin")
        elif not vg >= floor:
            raise MeasureError(f"V_G is {vg:.3f} V at code {code}, below {floor} V, so the loop there is railed")
    return min((margin, crossing, code) for code, _, margin, crossing in readings)


def dac_steps(deltas):
    """Largest deviation of one code step from the mean step, and the mean step.

    deltas holds V_rep - V_G at codes 0 to 31, which must rise with the code. The
    mean step over the 31 steps is the die's own LSB. A step that falls or stays
    flat deviates by at least one LSB, so a small deviation also means monotonic.
    """
    deltas = np.asarray(deltas, float)
    if deltas.shape != (32,) or not np.all(np.isfinite(deltas)):
        raise MeasureError(f"expected 32 finite readings, got {deltas.size}")
    steps = np.diff(deltas)
    lsb = (deltas[-1] - deltas[0]) / steps.size
    if not lsb > 0:
        raise MeasureError(f"V_rep - V_G falls from code 0 to code 31 ({lsb * 1e3:.2f} mV a step)")
    return float(np.max(np.abs(steps - lsb))), float(lsb), bool(np.all(steps > 0))


def saturation_margins(readings, floor=0.5e-6):
    """The lowest (margin, device) of the conducting devices among readings.

    readings holds (device, id, vds, vdsat) for each MOSFET at one operating point.
    A device that carries less than floor is a pass gate or an idle inverter and is
    left out. The margin is |V_DS| - |V_DSAT|, so it is negative in triode.
    """
    margins = []
    for device, current, vds, vdsat in readings:
        values = (current, vds, vdsat)
        if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values):
            raise MeasureError(f"{device}: unreadable operating point {values}")
        if abs(current) >= floor:
            margins.append((abs(vds) - abs(vdsat), device))
    if not margins:
        raise MeasureError("no device conducts, so no margin can be read")
    return min(margins)


def largest_shift(readings):
    """The largest |a / b - 1| among readings, and its name.

    readings holds (name, a, b) for each node, a read with the top's wiring and b
    with the blocks alone. The shift is signed in the result, so a fall reads
    negative.
    """
    shifts = []
    for name, value, reference in readings:
        if not all(isinstance(x, (int, float)) and np.isfinite(x) for x in (value, reference)):
            raise MeasureError(f"{name}: unreadable amplitudes {value}, {reference}")
        if not (value > 0 and reference > 0):
            raise MeasureError(f"{name}: amplitudes must be positive, got {value} and {reference}")
        shifts.append((value / reference - 1, name))
    if not shifts:
        raise MeasureError("no amplitude to compare")
    return max(shifts, key=lambda item: abs(item[0]))


# ----------------------------------------------------------------------------
# large signals
# ----------------------------------------------------------------------------

def dbm(amplitude, resistance=50.0):
    """Power in dBm of a sine of the given peak amplitude, taken as V^2 / (2 R)."""
    amplitude = float(amplitude)
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise MeasureError(f"an amplitude of {amplitude} V has no level in dBm")
    return float(10 * np.log10(amplitude ** 2 / (2 * resistance) / 1e-3))


def intermodulation_frequencies(first, second, lo):
    """IF frequencies of two RF tones above the LO and of their products.

    Returns the two tones, the third-order products 2 f1 - f2 and 2 f2 - f1, and
    the second-order product f2 - f1, each as it lands at the IF.
    """
    if not (np.isfinite(first) and np.isfinite(second) and np.isfinite(lo)):
        raise MeasureError("a tone frequency is not a number")
    if not lo < first < second < 2 * first - lo:
        raise MeasureError(f"the tones {first:g} and {second:g} Hz must lie above the LO at {lo:g} Hz, "
                           "second above first, and closer to each other than the first to the LO")
    return {"fundamental": (first - lo, second - lo),
            "third": (2 * first - second - lo, 2 * second - first - lo),
            "second": (second - first,)}


def differential(time, positive, negative, frequency, start, stop):
    """Tones of a differential pair at one frequency: (of p - n, of (p + n) / 2)."""
    positive, negative = np.asarray(positive), np.asarray(negative)
    if positive.shape != negative.shape:
        raise MeasureError("the two outputs of the pair differ in length")
    return (tone(time, positive - negative, frequency, start, stop),
            tone(time, (positive + negative) / 2, frequency, start, stop))


def extremes(time, values, start, stop):
    """Least and greatest value over [start, stop], on the simulator's own points."""
    time, values = _waveform(time, values, "extremes")
    if start < time[0] - 1e-18 or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"extremes: the window {start:g} to {stop:g} s is not inside the run")
    inside = (time >= start) & (time <= stop)
    samples = np.concatenate(([_at(time, values, start)], values[inside], [_at(time, values, stop)])).real
    return float(samples.min()), float(samples.max())


def peak(time, waveforms, start, stop):
    """Largest excursion about 0 V over [start, stop] of any of the waveforms."""
    if not waveforms:
        raise MeasureError("no waveform to take a peak of")
    return max(max(-low, high) for low, high in (extremes(time, values, start, stop) for values in waveforms))


def compression_point(levels, gains_db, reference_db, drop=1.0):
    """Input amplitude at which the gain first falls drop dB below reference_db.

    levels are the input amplitudes of the runs and gains_db their gains. Between
    the two runs either side of the point, the fall in dB is taken as a power of
    the amplitude, or as linear in it where the lower run shows no fall at all.
    """
    levels, gains = np.asarray(levels, float), np.asarray(gains_db, float)
    if levels.ndim != 1 or levels.size < 2 or gains.shape != levels.shape:
        raise MeasureError("compression: give a gain for each of at least two levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains)) and np.isfinite(reference_db)):
        raise MeasureError("compression: a level or gain is not a number")
    if np.any(levels <= 0) or np.unique(levels).size != levels.size or not drop > 0:
        raise MeasureError("compression: levels must be positive and distinct, and the drop positive")
    order = np.argsort(levels)
    levels, fall = levels[order], reference_db - gains[order]
    if fall[0] >= drop:
        raise MeasureError(f"compression: the gain has fallen {fall[0]:.2f} dB already at the lowest level")
    beyond = np.nonzero(fall >= drop)[0]
    if not beyond.size:
        raise MeasureError(f"compression: the gain falls at most {fall.max():.2f} dB up to {levels[-1]:g}")
    i = beyond[0]
    (a0, a1), (c0, c1) = levels[i - 1:i + 1], fall[i - 1:i + 1]
    if c0 > 0:
        power = np.log(c1 / c0) / np.log(a1 / a0)
        return float(a0 * (drop / c0) ** (1 / power))
    return float(a0 + (drop - c0) * (a1 - a0) / (c1 - c0))


def intercept(tone_dbm, fundamentals, products, order, tolerance=0.3):
    """Input intercept point of one intermodulation product, from runs at two or more levels.

    tone_dbm is the input level of each tone in each run. fundamentals and products
    are the output amplitudes in each run, each a number or the values either side;
    each run pairs its weakest fundamental with its strongest product. The slopes
    are fitted over the runs, in dB per dB. The intercept is the lowest that any
    run gives, and None where the product does not rise at order +/- tolerance
    (tolerance None takes any slope). Returns (intercept_dbm, product_slope,
    fundamental_slope, product_dbc).
    """
    tone_dbm = np.asarray(tone_dbm, float)
    if tone_dbm.ndim != 1 or tone_dbm.size < 2 or len(fundamentals) != tone_dbm.size or len(products) != tone_dbm.size:
        raise MeasureError("intercept: give the fundamentals and products of each of at least two levels")
    weakest = np.array([np.min(np.abs(np.atleast_1d(np.asarray(value, complex)))) for value in fundamentals])
    strongest = np.array([np.max(np.abs(np.atleast_1d(np.asarray(value, complex)))) for value in products])
    if not (np.all(np.isfinite(tone_dbm)) and np.all(np.isfinite(weakest)) and np.all(np.isfinite(strongest))):
        raise MeasureError("intercept: a level or amplitude is not a number")
    if np.any(weakest <= 0) or np.any(strongest <= 0):
        raise MeasureError("intercept: an output amplitude is zero")
    if np.ptp(tone_dbm) < 1 or order < 2:
        raise MeasureError("intercept: the levels must span at least 1 dB, and the order be 2 or more")
    fundamental_db, product_db = 20 * np.log10(weakest), 20 * np.log10(strongest)
    product_slope = float(np.polyfit(tone_dbm, product_db, 1)[0])
    fundamental_slope = float(np.polyfit(tone_dbm, fundamental_db, 1)[0])
    dbc = product_db - fundamental_db
    figure = float(np.min(tone_dbm - dbc / (order - 1)))
    if tolerance is not None and abs(product_slope - order) > tolerance:
        figure = None
    return figure, product_slope, fundamental_slope, [float(value) for value in dbc]
