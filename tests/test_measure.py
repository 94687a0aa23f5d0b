# ----------------------------------------------------------------------------
# test_measure.py      waveform measurements on signals with known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from kobolt import measure

F_LO = 1e9


# tones
def test_tone_amplitude_and_phase():
    time = np.linspace(0, 20e-9, 20001)
    values = 0.3 * np.cos(2 * np.pi * F_LO * time + 0.5) + 0.1 * np.cos(2 * np.pi * 3 * F_LO * time) + 0.05
    result = measure.tone(time, values, F_LO, 10e-9, 20e-9)
    assert abs(result) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(result) == pytest.approx(0.5, abs=1e-3)


def test_tone_keeps_lo_products_off_the_if():
    # At an LO of 430 MHz the third LO harmonic lies 1.28 GHz from the 10 MHz IF,
    # which a grid of 64 points per IF period (640 MS/s) folds onto the IF.
    rng = np.random.default_rng(7)
    steps = 10e-12 * rng.uniform(0.5, 1.5, 30000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    values = (1e-3 * np.cos(2 * np.pi * 10e6 * time + 0.3)
              + 20e-3 * np.cos(2 * np.pi * 3 * 430e6 * time)
              + 5e-3 * np.cos(2 * np.pi * 430e6 * time))
    result = measure.tone(time, values, 10e6, 100e-9, 200e-9)
    assert 20 * math.log10(abs(result) / 1e-3) == pytest.approx(0, abs=0.01)
    assert np.angle(result) == pytest.approx(0.3, abs=1e-3)


def test_tone_window_between_time_points():
    time = np.linspace(0, 200e-9, 7001)
    values = 2e-3 * np.sin(2 * np.pi * 10e6 * time)
    result = measure.tone(time, values, 10e6, 50.0123e-9, 150.0123e-9)
    assert abs(result) == pytest.approx(2e-3, rel=1e-4)


def test_tone_rejects_partial_periods():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.sin(time), F_LO, 10e-9, 19.5e-9)


def test_tone_rejects_window_outside_run():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, np.sin(time), F_LO, 15e-9, 25e-9)


@pytest.mark.parametrize("bad", ["nan", "short", "empty"])
def test_tone_rejects_garbled_input(bad):
    time = np.linspace(0, 20e-9, 2001)
    values = np.sin(2 * np.pi * F_LO * time)
    if bad == "nan":
        values[100] = np.nan
    elif bad == "short":
        values = values[:-1]
    else:
        time, values = np.array([]), np.array([])
    with pytest.raises(measure.MeasureError):
        measure.tone(time, values, F_LO, 10e-9, 20e-9)


def test_average_of_offset_sine():
    time = np.linspace(0, 10e-9, 10001)
    values = 1.7e-3 + 0.5e-3 * np.sin(2 * np.pi * F_LO * time) + 0.2e-3 * (time > 5e-9)
    assert measure.average(time, values, 2e-9, 8e-9) == pytest.approx(1.8e-3, rel=1e-3)


def test_average_rejects_window_outside_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.average(time, np.ones_like(time), 5e-9, 12e-9)


# duty cycle
def conduction(time, eta, crest_sign):
    """A switch current whose time above 10% of its peak is exactly eta of the period."""
    above = math.cos(math.pi * eta)          # sin level at which the current is 10% of peak
    start = (above - 0.1) / 0.9              # sin level at which the current starts
    wave = crest_sign * np.sin(2 * np.pi * F_LO * time)
    return 200e-6 * np.clip((wave - start) / (1 - start), 0, None)


def runs(eta1, eta2, capacitive=40e-6):
    time = np.linspace(0, 8e-9, 16001)
    gate_charge = capacitive * np.cos(2 * np.pi * F_LO * time)
    biased = conduction(time, eta1, 1) + conduction(time, eta2, -1) + gate_charge
    return (time, biased), (time, gate_charge)


def test_duty_cycle_known_answer_with_capacitive_current():
    biased, zero = runs(0.28, 0.32)
    eta, eta1, eta2 = measure.duty_cycle(biased, zero, F_LO, 4e-9, 4)
    assert eta == pytest.approx(0.30, abs=0.002)
    assert eta1 == pytest.approx(0.28, abs=0.002)
    assert eta2 == pytest.approx(0.32, abs=0.002)


def test_capacitive_current_alone_would_read_high():
    # without the zero run the gate charge current pushes eta far from 0.30
    biased, _ = runs(0.30, 0.30)
    silent = (biased[0], np.zeros_like(biased[0]))
    eta, _, _ = measure.duty_cycle(biased, silent, F_LO, 4e-9, 4)
    assert abs(eta - 0.30) > 0.02


def test_duty_cycle_swapped_runs_read_zero():
    biased, zero = runs(0.30, 0.30)
    eta, _, _ = measure.duty_cycle(zero, biased, F_LO, 4e-9, 4)
    assert eta == 0.0


def test_duty_cycle_zero_drain_voltage_reads_zero():
    _, zero = runs(0.30, 0.30)
    assert measure.duty_cycle(zero, zero, F_LO, 4e-9, 4)[0] == 0.0


def test_duty_cycle_rejects_short_run():
    biased, zero = runs(0.30, 0.30)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(biased, zero, F_LO, 4e-9, 6)


def test_duty_cycle_rejects_missing_run():
    biased, _ = runs(0.30, 0.30)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(biased, (np.array([]), np.array([])), F_LO, 4e-9, 4)


# settling
def settling(tau, delay=1e-6, stop=20e-6):
    time = np.linspace(0, stop, 200001)
    return time, 0.3 * (1 - np.exp(-np.clip(time - delay, 0, None) / tau))


def test_settle_time_of_exponential():
    time, values = settling(1e-6)
    expected = 1e-6 * math.log(100)        # 1% of the final value, measured from the delay
    assert measure.settle_time(time, values, 1e-6) == pytest.approx(expected, rel=0.01)


def test_settle_time_rejects_unsettled_run():
    time, values = settling(10e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, values, 1e-6)


def test_crossing_time_of_ramp():
    time = np.linspace(0, 2e-6, 2001)
    supply = np.clip(time / 1e-6, 0, 1) * 1.8
    assert measure.crossing_time(time, supply, 0.9 * 1.8) == pytest.approx(0.9e-6, rel=1e-3)


def test_crossing_time_rejects_flat_supply():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.crossing_time(time, np.zeros_like(time), 1.0)


# loops
def probe_data(frequency, dc_gain, poles, source=1e3, load=10e3):
    """Probe readings of an amplifier with gain G(s), output resistance source, into load."""
    s = 2j * np.pi * frequency
    gain = dc_gain / np.prod([1 + s / (2 * np.pi * pole) for pole in poles], axis=0)
    drive = -(gain + source / load)
    ratio = (gain + 1) * load / source
    probe = ratio / (1 + ratio)
    return drive, np.ones_like(drive), probe, gain * load / (load + source)


def exact_margin(frequency, loop):
    i = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[i]))


@pytest.mark.parametrize("second_pole", [2e6, 10e6, 50e6])
def test_phase_margin_of_two_pole_loop(second_pole):
    frequency = np.logspace(2, 10, 4001)
    drive, back, probe, loop = probe_data(frequency, 1000, [1e4, second_pole])
    gain = measure.loop_gain(drive, back, probe)
    np.testing.assert_allclose(gain, loop, rtol=1e-9)
    fine = np.logspace(2, 10, 400001)
    expected = exact_margin(fine, probe_data(fine, 1000, [1e4, second_pole])[3])
    assert measure.phase_margin(frequency, gain)[0] == pytest.approx(expected, abs=0.3)


def test_phase_margin_rejects_positive_feedback():
    frequency = np.logspace(2, 10, 401)
    drive, back, probe, _ = probe_data(frequency, 1000, [1e4, 1e7])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -measure.loop_gain(drive, back, probe))


def test_phase_margin_rejects_loop_without_crossing():
    frequency = np.logspace(2, 4, 41)
    drive, back, probe, _ = probe_data(frequency, 1000, [1e7, 1e8])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, measure.loop_gain(drive, back, probe))


# ----------------------------------------------------------------------------
# lowest loop margin over codes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_lowest_margin_in_either_order(order):
    readings = [(10, 0.30, 70.0, 1e6), (11, 0.29, 52.0, 2e6), (12, 0.28, 61.0, 3e6)][::order]
    assert measure.lowest_margin(readings, 0.1) == (52.0, 2e6, 11)


@pytest.mark.parametrize("vg", [0.05, float("nan")])
def test_lowest_margin_fails_on_railed_code(vg):
    readings = [(10, 0.30, 70.0, 1e6), (18, vg, None, None)]
    with pytest.raises(measure.MeasureError, match="code 18"):
        measure.lowest_margin(readings, 0.1)


def test_lowest_margin_fails_with_no_code():
    with pytest.raises(measure.MeasureError):
        measure.lowest_margin([], 0.1)


# saturation margin
def test_saturation_margin_picks_lowest_in_either_order():
    readings = [("xa", 5e-6, 0.30, 0.10), ("xb", -50e-6, -0.16, -0.09), ("xc", 20e-6, 0.25, 0.12)]
    for order in (1, -1):
        margin, device = measure.saturation_margins(readings[::order])
        assert device == "xb"
        assert margin == pytest.approx(0.07)


def test_saturation_margin_is_negative_in_triode():
    margin, device = measure.saturation_margins([("xa", 5e-6, 0.036, 0.181), ("xb", 5e-6, 0.30, 0.10)])
    assert (device, round(margin, 3)) == ("xa", -0.145)


def test_saturation_margin_skips_idle_devices():
    readings = [("pass", 1e-12, 0.0, 0.05), ("xa", 5e-6, 0.30, 0.10)]
    assert measure.saturation_margins(readings) == (pytest.approx(0.20), "xa")


@pytest.mark.parametrize("readings", [[], [("pass", 1e-12, 0.0, 0.05)], [("xa", float("nan"), 0.3, 0.1)],
                                      [("xa", 5e-6, None, 0.1)]])
def test_saturation_margin_fails_without_a_reading(readings):
    with pytest.raises(measure.MeasureError):
        measure.saturation_margins(readings)


def test_lowest_margin_judges_the_extreme_codes_at_any_vg():
    readings = [(14, 0.30, 70.0, 1e6), (31, 0.06, 48.0, 4e6), (0, 0.52, 80.0, 1e6)]
    assert measure.lowest_margin(readings, 0.1, extremes=(0, 31)) == (48.0, 4e6, 31)
    with pytest.raises(measure.MeasureError, match="code 31"):
        measure.lowest_margin(readings, 0.1)


def test_lowest_margin_fails_on_an_extreme_code_without_margin():
    with pytest.raises(measure.MeasureError, match="code 0"):
        measure.lowest_margin([(14, 0.30, 70.0, 1e6), (0, 0.52, None, None)], 0.1, extremes=(0, 31))


# duty-cycle DAC steps
def test_dac_steps_of_an_even_ladder():
    deltas = 0.060 + 0.010 * np.arange(32)
    error, lsb, monotonic = measure.dac_steps(deltas)
    assert (error, lsb, monotonic) == (pytest.approx(0, abs=1e-12), pytest.approx(0.010), True)


def test_dac_steps_find_one_doubled_step_anywhere():
    for code in (1, 31):
        deltas = 0.060 + 0.010 * np.arange(32)
        deltas[code:] += 0.010
        error, lsb, monotonic = measure.dac_steps(deltas)
        assert lsb == pytest.approx(0.320 / 31)
        assert error == pytest.approx(0.020 - 0.320 / 31)
        assert monotonic


def test_dac_steps_flag_a_falling_step():
    deltas = 0.060 + 0.010 * np.arange(32)
    deltas[[12, 13]] = deltas[[13, 12]]
    error, _, monotonic = measure.dac_steps(deltas)
    assert not monotonic and error > 0.010


@pytest.mark.parametrize("deltas", [0.060 + 0.010 * np.arange(31), (0.060 + 0.010 * np.arange(32))[::-1],
                                    np.full(32, np.nan)])
def test_dac_steps_fail_on_short_reversed_or_garbled_readings(deltas):
    with pytest.raises(measure.MeasureError):
        measure.dac_steps(deltas)


# shift of the LO at the gates with the top's wiring
def test_largest_shift_reads_a_known_fall_in_either_order():
    readings = [("gp", 0.495, 0.500), ("gn", 0.490, 0.500)]
    for order in (1, -1):
        shift, name = measure.largest_shift(readings[::order])
        assert shift == pytest.approx(-0.02)
        assert name == "gn"


def test_largest_shift_keeps_its_sign():
    assert measure.largest_shift([("gp", 0.510, 0.500)])[0] == pytest.approx(0.02)
    assert measure.largest_shift([("gp", 0.500, 0.510)])[0] == pytest.approx(0.5 / 0.51 - 1)


@pytest.mark.parametrize("readings", [[], [("gp", float("nan"), 0.5)], [("gp", 0.5, 0.0)],
                                      [("gp", "0.5", 0.5)], [("gp", -0.5, 0.5)]])
def test_largest_shift_fails_without_a_reading(readings):
    with pytest.raises(measure.MeasureError):
        measure.largest_shift(readings)
