# ----------------------------------------------------------------------------
# test_large_signal.py      large-signal measurements on known signals
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from kobolt import large_signal, measure
from kobolt.measure import MeasureError

F1, F2, F_LO = 1.010e9, 1.012e9, 1e9
GAIN_DB = 18.0


# levels in dBm
def test_dbm_of_known_amplitudes():
    assert measure.dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert measure.dbm(0.1) == pytest.approx(-10.0, abs=1e-9)
    assert measure.dbm(24.6e-3) == pytest.approx(-22.18, abs=0.01)
    assert measure.dbm(35e-3) == pytest.approx(-19.12, abs=0.01)
    assert measure.dbm(1.0, resistance=100.0) == pytest.approx(10 * math.log10(5), abs=1e-9)


@pytest.mark.parametrize("amplitude", [0.0, -1e-3, float("nan"), float("inf")])
def test_dbm_refuses_amplitudes_without_a_level(amplitude):
    with pytest.raises(MeasureError):
        measure.dbm(amplitude)


# product frequencies
def test_products_land_where_expected():
    products = measure.intermodulation_frequencies(F1, F2, F_LO)
    assert products["fundamental"] == pytest.approx((10e6, 12e6))
    assert products["third"] == pytest.approx((8e6, 14e6))
    assert products["second"] == pytest.approx((2e6,))


@pytest.mark.parametrize("first, second, lo", [(F2, F1, F_LO), (F1, F1, F_LO), (0.99e9, F2, F_LO),
                                               (F1, 1.03e9, F_LO), (F1, float("nan"), F_LO)])
def test_products_refuse_garbled_tones(first, second, lo):
    with pytest.raises(MeasureError):
        measure.intermodulation_frequencies(first, second, lo)


# differential and common-mode tones
def _pair(differential_amplitude, common_amplitude, frequency=2e6, stop=600e-9):
    time = np.linspace(0, stop, 120001)
    lo = 0.02 * np.cos(2 * np.pi * F_LO * time)
    wave = np.cos(2 * np.pi * frequency * time + 0.4)
    positive = differential_amplitude / 2 * wave + common_amplitude * wave + lo
    negative = -differential_amplitude / 2 * wave + common_amplitude * wave - lo
    return time, positive, negative


def test_differential_and_common_mode_are_read_apart():
    time, positive, negative = _pair(3e-4, 5e-5)
    differential, common = measure.differential(time, positive, negative, 2e6, 100e-9, 600e-9)
    assert abs(differential) == pytest.approx(3e-4, rel=1e-3)
    assert abs(common) == pytest.approx(5e-5, rel=1e-3)
    assert np.angle(differential) == pytest.approx(0.4, abs=1e-3)

    swapped, common_swapped = measure.differential(time, negative, positive, 2e6, 100e-9, 600e-9)
    assert swapped == pytest.approx(-differential, rel=1e-9)
    assert common_swapped == pytest.approx(common, rel=1e-9)


def test_differential_refuses_unequal_outputs():
    time, positive, negative = _pair(3e-4, 5e-5)
    with pytest.raises(MeasureError):
        measure.differential(time, positive, negative[:-1], 2e6, 100e-9, 600e-9)


# swings
def test_extremes_and_peak_in_either_order():
    time = np.linspace(0, 200e-9, 20001)
    cs = 0.03 + 0.23 * np.sin(2 * np.pi * 10e6 * time)
    assert measure.extremes(time, cs, 100e-9, 200e-9) == pytest.approx((-0.20, 0.26), abs=1e-6)

    high = 0.10 * np.sin(2 * np.pi * 10e6 * time)
    low = -0.02 + 0.10 * np.sin(2 * np.pi * 10e6 * time)
    assert measure.peak(time, [high, low], 100e-9, 200e-9) == pytest.approx(0.12, abs=1e-6)
    assert measure.peak(time, [low, high], 100e-9, 200e-9) == pytest.approx(0.12, abs=1e-6)


def test_swings_refuse_missing_or_garbled_input():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasureError):
        measure.extremes(time, np.ones(2001), 100e-9, 300e-9)
    with pytest.raises(MeasureError):
        measure.peak(time, [], 100e-9, 200e-9)
    garbled = np.ones(2001)
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        measure.extremes(time, garbled, 100e-9, 200e-9)


# compression point
def _fall_law(levels, point=24.6e-3, power=2.4):
    """Gains that fall exactly 1 dB at point and as a power of the amplitude."""
    return [GAIN_DB - (level / point) ** power for level in levels]


@pytest.mark.parametrize("levels", [(17e-3, 22e-3, 29e-3), (29e-3, 17e-3, 22e-3), (22e-3, 29e-3, 17e-3, 50e-3)])
def test_compression_point_of_a_power_law(levels):
    point = measure.compression_point(levels, _fall_law(levels), GAIN_DB)
    assert point == pytest.approx(24.6e-3, rel=1e-9)


def test_compression_point_is_the_first_fall():
    levels = (10e-3, 20e-3, 30e-3, 40e-3)
    gains = (GAIN_DB, GAIN_DB - 1.5, GAIN_DB - 0.5, GAIN_DB - 2.0)
    point = measure.compression_point(levels, gains, GAIN_DB)
    assert 10e-3 < point < 20e-3


def test_compression_point_after_expansion_is_linear():
    levels = (10e-3, 30e-3)
    gains = (GAIN_DB + 0.2, GAIN_DB - 1.8)
    assert measure.compression_point(levels, gains, GAIN_DB) == pytest.approx(22e-3, rel=1e-9)


def test_compression_point_of_a_two_db_drop():
    levels = (17e-3, 22e-3, 29e-3, 40e-3)
    point = measure.compression_point(levels, _fall_law(levels), GAIN_DB, drop=2.0)
    assert point == pytest.approx(24.6e-3 * 2 ** (1 / 2.4), rel=1e-9)


@pytest.mark.parametrize("levels, gains", [
    ((17e-3,), (GAIN_DB - 0.5,)),
    ((17e-3, 22e-3), (GAIN_DB - 0.1, GAIN_DB - 0.2)),
    ((17e-3, 22e-3), (GAIN_DB - 1.1, GAIN_DB - 2.0)),
    ((17e-3, 17e-3), (GAIN_DB - 0.5, GAIN_DB - 1.5)),
    ((17e-3, 22e-3), (GAIN_DB - 0.5, float("nan"))),
    ((-17e-3, 22e-3), (GAIN_DB - 0.5, GAIN_DB - 1.5)),
    ((17e-3, 22e-3), (GAIN_DB - 0.5,)),
])
def test_compression_point_refuses_garbled_sweeps(levels, gains):
    with pytest.raises(MeasureError):
        measure.compression_point(levels, gains, GAIN_DB)


# intercepts
def _outputs(tone_dbm, intercept_dbm, order, gain_db=GAIN_DB):
    """Output amplitudes of the fundamental and a product of exact slope 1 and order."""
    fundamental = [10 ** ((gain_db + level) / 20) for level in tone_dbm]
    product = [10 ** ((gain_db + order * level - (order - 1) * intercept_dbm) / 20) for level in tone_dbm]
    return fundamental, product


def test_third_order_intercept_of_known_outputs():
    levels = [-38.0, -32.0]
    fundamental, product = _outputs(levels, -12.0, 3)
    figure, product_slope, fundamental_slope, dbc = measure.intercept(levels, fundamental, product, 3)
    assert figure == pytest.approx(-12.0, abs=1e-9)
    assert product_slope == pytest.approx(3.0, abs=1e-9)
    assert fundamental_slope == pytest.approx(1.0, abs=1e-9)
    assert dbc == pytest.approx([-52.0, -40.0], abs=1e-9)


def test_second_order_intercept_of_known_outputs():
    levels = [-38.0, -32.0]
    fundamental, product = _outputs(levels, 27.0, 2)
    figure, product_slope, _, dbc = measure.intercept(levels, fundamental, product, 2)
    assert figure == pytest.approx(27.0, abs=1e-9)
    assert product_slope == pytest.approx(2.0, abs=1e-9)
    assert dbc == pytest.approx([-65.0, -59.0], abs=1e-9)


def test_intercept_pairs_weakest_tone_with_strongest_product_in_either_order():
    levels = [-38.0, -32.0]
    fundamental, product = _outputs(levels, -12.0, 3)
    weak = [value / 2 for value in fundamental]
    small = [value / 4 for value in product]
    expected = -12.0 - 20 * math.log10(2) / 2
    for tones in (list(zip(fundamental, weak)), list(zip(weak, fundamental))):
        for products in (list(zip(product, small)), list(zip(small, product))):
            figure, *_ = measure.intercept(levels, tones, products, 3)
            assert figure == pytest.approx(expected, abs=1e-9)


def test_intercept_is_the_lowest_of_the_levels_in_either_order():
    levels = [-38.0, -32.0]
    fundamental = [10 ** ((GAIN_DB + level) / 20) for level in levels]
    product = [fundamental[0] * 10 ** (-52.0 / 20), fundamental[1] * 10 ** (-39.5 / 20)]
    figure, slope, _, _ = measure.intercept(levels, fundamental, product, 3)
    assert slope == pytest.approx(1 + 12.5 / 6, abs=1e-9)
    assert figure == pytest.approx(-32.0 + 39.5 / 2, abs=1e-9)
    figure, _, _, _ = measure.intercept(levels[::-1], fundamental[::-1], product[::-1], 3)
    assert figure == pytest.approx(-32.0 + 39.5 / 2, abs=1e-9)

    product = [fundamental[0] * 10 ** (-51.0 / 20), fundamental[1] * 10 ** (-39.5 / 20)]
    figure, _, _, _ = measure.intercept(levels, fundamental, product, 3)
    assert figure == pytest.approx(-38.0 + 51.0 / 2, abs=1e-9)


@pytest.mark.parametrize("slope, read", [(2.6, False), (2.75, True), (3.25, True), (3.4, False), (1.0, False)])
def test_intercept_only_where_the_product_rises_at_its_order(slope, read):
    levels = [-38.0, -32.0]
    fundamental = [10 ** ((GAIN_DB + level) / 20) for level in levels]
    product = [10 ** ((GAIN_DB - 70.0 + slope * (level + 38.0)) / 20) for level in levels]
    figure, product_slope, _, _ = measure.intercept(levels, fundamental, product, 3)
    assert product_slope == pytest.approx(slope, abs=1e-9)
    assert (figure is not None) == read


def test_intercept_without_a_slope_check_takes_any_slope():
    levels = [-38.0, -32.0]
    fundamental = [10 ** ((GAIN_DB + level) / 20) for level in levels]
    product = [fundamental[0] * 10 ** (-67.0 / 20), fundamental[1] * 10 ** (-58.5 / 20)]
    figure, slope, _, _ = measure.intercept(levels, fundamental, product, 2, tolerance=None)
    assert slope == pytest.approx(1 + 8.5 / 6, abs=1e-9)
    assert figure == pytest.approx(-32.0 + 58.5, abs=1e-9)
    assert measure.intercept(levels, fundamental, product, 2)[0] is None


@pytest.mark.parametrize("levels, fundamental, product, order", [
    ([-38.0], [1.0], [1e-3], 3),
    ([-38.0, -32.0], [1.0], [1e-3, 1e-2], 3),
    ([-38.0, -32.0], [1.0, 2.0], [1e-3, 0.0], 3),
    ([-38.0, -32.0], [1.0, float("nan")], [1e-3, 1e-2], 3),
    ([-38.0, -38.0], [1.0, 1.0], [1e-3, 1e-3], 3),
    ([-38.0, -32.0], [1.0, 2.0], [1e-3, 1e-2], 1),
])
def test_intercept_refuses_garbled_runs(levels, fundamental, product, order):
    with pytest.raises(MeasureError):
        measure.intercept(levels, fundamental, product, order)


# bench readings
def _reading(tone_volts, iip3_dbm, iip2_dbm, cm_iip2_dbm, decoy=1.0):
    """A two-tone reading as the bench's runs give it, with decoys at the wrong products."""
    level = measure.dbm(tone_volts)
    gain = 10 ** (GAIN_DB / 20)
    fundamental = tone_volts * gain
    third = tone_volts * gain * 10 ** ((2 * level - 2 * iip3_dbm) / 20)
    second = tone_volts * gain * 10 ** ((level - iip2_dbm) / 20)
    common = tone_volts * gain * 10 ** ((level - cm_iip2_dbm) / 20)
    output = {10e6: fundamental, 12e6: fundamental * np.exp(1j), 8e6: third, 14e6: third * 1j,
              2e6: -second, 6e6: decoy, 16e6: decoy, 4e6: decoy, 20e6: decoy}
    return {"gate": {F1: tone_volts, F2: tone_volts * np.exp(0.3j), 1.008e9: decoy},
            "output": output, "common": {**{key: decoy for key in output}, 2e6: common}}


def test_two_tone_figures_read_the_right_products():
    readings = [_reading(volts, -12.0, 27.0, 7.0) for volts in (3.9e-3, 7.8e-3)]
    tone_dbm, figure, slope, fundamental_slope, dbc = large_signal.two_tone_figures(readings, 3)
    assert tone_dbm == pytest.approx([measure.dbm(3.9e-3), measure.dbm(7.8e-3)], abs=1e-9)
    assert figure == pytest.approx(-12.0, abs=1e-6)
    assert slope == pytest.approx(3.0, abs=1e-6)
    assert fundamental_slope == pytest.approx(1.0, abs=1e-6)

    _, figure, slope, _, _ = large_signal.two_tone_figures(readings, 2)
    assert figure == pytest.approx(27.0, abs=1e-6)
    assert slope == pytest.approx(2.0, abs=1e-6)

    _, figure, _, _, _ = large_signal.two_tone_figures(readings, 2, common=True)
    assert figure == pytest.approx(7.0, abs=1e-6)


def test_intercepts_are_printed_only_where_read(capsys):
    readings = [_reading(volts, -12.0, 27.0, 7.0) for volts in (3.9e-3, 7.8e-3)]
    large_signal._report_intercept("iip3", "im3", *large_signal.two_tone_figures(readings, 3))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["iip3_dbm"]) == pytest.approx(-12.0, abs=1e-4)
    assert float(printed["im3_slope"]) == pytest.approx(3.0, abs=1e-4)
    assert float(printed["im3_low_dbc"]) == pytest.approx(2 * (measure.dbm(3.9e-3) + 12.0), abs=1e-4)
    assert printed["iip3_read"] == "1"

    flat = [_reading(3.9e-3, -12.0, 27.0, 7.0), _reading(7.8e-3, -9.0, 27.0, 7.0)]
    large_signal._report_intercept("iip3", "im3", *large_signal.two_tone_figures(flat, 3))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert "iip3_dbm" not in printed
    assert printed["iip3_read"] == "0"
    assert float(printed["im3_slope"]) == pytest.approx(3 - 6 / (20 * math.log10(2)), abs=1e-4)


def test_two_tone_figures_fail_on_a_missing_product():
    readings = [_reading(volts, -12.0, 27.0, 7.0) for volts in (3.9e-3, 7.8e-3)]
    del readings[1]["output"][14e6]
    with pytest.raises(KeyError):
        large_signal.two_tone_figures(readings, 3)


# search
class _Runner:
    """Stands in for the worker pool: each job is a gate level, each reading a gain law."""

    def __init__(self, point):
        self.point, self.batches = point, []

    def run(self, levels):
        self.batches.append(list(levels))
        return [_level_reading(level, self.point) for level in levels]


def _level_reading(level, point):
    gain = GAIN_DB - (level / point) ** 2.4
    return {"gate": {large_signal.RF_FREQUENCY: level},
            "output": {large_signal.IF_FREQUENCY: level * 10 ** (gain / 20)}}


@pytest.mark.parametrize("point", [12e-3, 24.6e-3, 60e-3])
def test_search_extends_until_the_point_is_bracketed(point):
    runner = _Runner(point)
    first = [_level_reading(level, point) for level in large_signal.COMPRESSION_LEVELS]
    found, readings = large_signal._search(runner, lambda level: level, first,
                                           lambda reading: reading["gate"][large_signal.RF_FREQUENCY], GAIN_DB)
    assert found == pytest.approx(point, rel=1e-9)
    assert (len(runner.batches) == 0) == (20e-3 < point < 34e-3)
    assert all(min(batch) > 34e-3 for batch in runner.batches) or all(max(batch) < 20e-3 for batch in runner.batches)
    assert len(readings) == 3 + 2 * len(runner.batches)


def test_search_gives_up_after_its_rounds():
    runner = _Runner(10.0)
    first = [_level_reading(level, 10.0) for level in large_signal.COMPRESSION_LEVELS]
    with pytest.raises(MeasureError):
        large_signal._search(runner, lambda level: level, first,
                             lambda reading: reading["gate"][large_signal.RF_FREQUENCY], GAIN_DB)
    assert len(runner.batches) == large_signal.SEARCH_ROUNDS


# offset deck
def test_offset_deck_joins_the_cells_as_the_top_level():
    large_signal.check_offset_deck()


def test_offset_deck_fails_when_the_top_level_moves(tmp_path, monkeypatch):
    top = tmp_path / "kobolt.sp"
    top.write_text(large_signal.TOP_LEVEL.read_text().replace(".ends kobolt", "cextra ifp vss 1f\n.ends kobolt"))
    monkeypatch.setattr(large_signal, "TOP_LEVEL", top)
    with pytest.raises(SystemExit):
        large_signal.check_offset_deck()


# the bench's own wiring, with the simulations stood in for
class _Bench:
    """Readings as the worker runs give them: P1dB 24.6 mV, IIP3 -12 dBm, IIP2 +27 dBm."""

    gate_per_source = 0.9

    def __init__(self, workers):
        self.jobs, self.cpu = [], 0.0

    def run(self, jobs):
        self.jobs += jobs
        return [self._reading(job) for job in jobs]

    def close(self):
        pass

    def _reading(self, job):
        first = job["first"] * self.gate_per_source
        if job["second"] == 0:
            gain = GAIN_DB - (first / 24.6e-3) ** 2.4
            return {"gate": {F1: first}, "output": {10e6: first * 10 ** (gain / 20)},
                    "cs": (-0.20, 0.26), "cs_mean": 0.03 if first > 10e-3 else 0.0, "if_peak": 0.10,
                    "if_low": -0.09}
        reading = _reading(first, -12.0, 27.0 if job["offset"] else 80.0, 7.0)
        return dict(reading, cs=(-0.1, 0.1), cs_mean=0.0, if_peak=0.05, if_low=-0.05)


def _bench_output(monkeypatch, capsys, tmp_path, corner):
    monkeypatch.setattr(large_signal, "Runner", _Bench)
    monkeypatch.setattr(large_signal, "_trimmed", lambda setting, frequency: (14, True, _Bench.gate_per_source))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    large_signal.large_signal_bench({"folder": str(tmp_path), "temp": 27.0, "vdd": 1.8})
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}


def test_bench_prints_every_figure_at_the_typical_corner(monkeypatch, capsys, tmp_path):
    printed = _bench_output(monkeypatch, capsys, tmp_path, "tt")
    assert printed["p1db_mv"] == pytest.approx(24.6, rel=1e-3)
    assert printed["p1db_dbm"] == pytest.approx(measure.dbm(printed["p1db_mv"] * 1e-3), abs=1e-3)
    assert printed["p1db_fall_db"] == pytest.approx(1.0, abs=1e-3)
    assert printed["cg_small_db"] == pytest.approx(GAIN_DB, abs=1e-3)
    assert printed["iip3_dbm"] == pytest.approx(-12.0, abs=1e-4)
    assert printed["iip2_dbm"] == pytest.approx(27.0, abs=1e-4)
    assert printed["im2_cm_dbm"] == pytest.approx(7.0, abs=1e-4)
    assert printed["iip3_tone_low_dbm"] == pytest.approx(measure.dbm(24.6e-3) - 16, abs=0.01)
    assert printed["iip3_tone_high_dbm"] == pytest.approx(measure.dbm(24.6e-3) - 10, abs=0.01)
    assert (printed["cs_min_v"], printed["cs_max_v"]) == (-0.2, 0.26)
    assert printed["cs_shift_mv"] == pytest.approx(30.0, abs=1e-6)
    assert printed["if_swing_v"] == pytest.approx(0.10)
    assert printed["if_min_v"] == pytest.approx(-0.09)


def test_bench_leaves_the_offset_runs_to_the_typical_corner(monkeypatch, capsys, tmp_path):
    printed = _bench_output(monkeypatch, capsys, tmp_path, "ff")
    assert printed["iip3_dbm"] == pytest.approx(-12.0, abs=1e-4)
    assert not any(name.startswith(("iip2", "im2")) for name in printed)


class _Blocked(_Bench):
    """A blocker that desensitises the wanted tone by 1 dB at 20 mV."""

    def _reading(self, job):
        wanted, blocker = job["first"] * self.gate_per_source, job["second"] * self.gate_per_source
        assert job["second_frequency"] == large_signal.BLOCKER_FREQUENCY
        gain = GAIN_DB - (blocker / 20e-3) ** 2
        return {"gate": {F1: wanted, large_signal.BLOCKER_FREQUENCY: blocker},
                "output": {10e6: wanted * 10 ** (gain / 20), 30e6: blocker},
                "cs": (-0.15, 0.2), "cs_mean": 1e-3 * (blocker / 20e-3) ** 2, "if_peak": 0.08,
                "if_low": -0.07}


def test_blocker_bench_finds_the_desensitising_level(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(large_signal, "Runner", _Blocked)
    monkeypatch.setattr(large_signal, "_trimmed", lambda setting, frequency: (14, True, _Bench.gate_per_source))
    large_signal.blocker_bench({"folder": str(tmp_path), "temp": 27.0, "vdd": 1.8})
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}
    assert printed["blocker_mv"] == pytest.approx(20.0, rel=1e-5)
    assert printed["blocker_dbm"] == pytest.approx(measure.dbm(20e-3), abs=1e-4)
    assert printed["wanted_mv"] == pytest.approx(1.0, rel=1e-5)
    assert printed["desense_db"] == pytest.approx(1.0, abs=1e-4)
    assert printed["cs_shift_mv"] == pytest.approx(1.0, rel=1e-4)
