# ----------------------------------------------------------------------------
# test_noise_transient.py      seeded noise sources and their spectrum
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from kobolt import noise_transient as bench
from kobolt.ngspice import SimulationError

STEP = 1e-9


# ----------------------------------------------------------------------------
# white sequences and the density estimate
# ----------------------------------------------------------------------------

def record(density, seed=7, points=200_000):
    time = STEP * np.arange(points)
    return time, bench.white_sequence(density, seed, points, STEP)


@pytest.mark.parametrize("density", [4e-18, 1e-16])
def test_white_sequence_reads_its_density(density):
    time, values = record(density)
    frequency, spectrum = bench.spectrum(time, values, 0.0, time[-1], STEP)
    mean, bins = bench.band(frequency, spectrum, 1e6, 100e6)
    assert bins > 10_000
    assert mean == pytest.approx(density, rel=0.03, abs=0)


def test_seed_fixes_the_sequence():
    assert np.array_equal(record(1e-18, seed=3)[1], record(1e-18, seed=3)[1])
    assert not np.array_equal(record(1e-18, seed=3)[1], record(1e-18, seed=4)[1])


def test_ramp_and_uneven_time_points_leave_the_spectrum():
    # A 1 mV drift would put 1e-14 V^2/Hz into the lowest bins without the detrend.
    time, values = record(1e-16)
    uneven = np.sort(np.concatenate([time, time[:-1] + 0.37 * STEP]))
    drifting = np.interp(uneven, time, values) + 1e-3 * uneven / uneven[-1]
    frequency, plain = bench.spectrum(time, values, 0.0, time[-1], STEP)
    _, moved = bench.spectrum(uneven, drifting, 0.0, time[-1], STEP)
    above = frequency >= 10e3
    assert np.allclose(moved[above], plain[above], rtol=1e-6, atol=0)


def test_band_mean_and_bins():
    frequency = np.arange(0, 100e6, 1e6)
    density = np.where(frequency < 50e6, 1e-18, 4e-18)
    assert bench.band(frequency, density, 10e6, 20e6) == (pytest.approx(1e-18, rel=1e-12, abs=0), 10)
    assert bench.band(frequency, density, 40e6, 60e6) == (pytest.approx(2.5e-18, rel=1e-12, abs=0), 20)


@pytest.mark.parametrize("bad", ["nan", "falling", "outside", "short band"])
def test_garbled_record_is_refused(bad):
    time, values = record(1e-18, points=1000)
    start, stop, low = 0.0, time[-1], 1e6
    if bad == "nan":
        values[10] = np.nan
    elif bad == "falling":
        time = time[::-1]
    elif bad == "outside":
        stop = 2 * time[-1]
    else:
        low = 99e6
    with pytest.raises(bench.NoiseError):
        frequency, spectrum = bench.spectrum(time, values, start, stop, STEP)
        bench.band(frequency, spectrum, low, 100e6)


@pytest.mark.parametrize("density", [math.nan, -1e-18, math.inf])
def test_bad_density_is_refused(density):
    with pytest.raises(bench.NoiseError):
        bench.white_sequence(density, 1, 100, STEP)


# ----------------------------------------------------------------------------
# netlists
# ----------------------------------------------------------------------------

TOP = """
* top
.subckt kobolt vdd vss ibias rf lop lon trim4 trim3 trim2 trim1 trim0 ifp ifn vrep vg
* transconductor
xgm vdd vss ibias rf d cs nbias ncas g4 g4 kobolt_gm
xlo lop lon gp gn gate_bias vss kobolt_lo $ coupling
xload ifp ifn
+ vss kobolt_load
.ends kobolt
"""

CELLS = """
.subckt kobolt_gm vdd vss ibias rf d cs nbias ncas g4 f4
X0 x3 ncas d vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X8 x3 g3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X9 vss g3 x3 vss sky130_fd_pr__nfet_01v8
+ w=2.5 l=0.15
X19 nbias g3 vss sky130_fd_pr__res_high_po_0p35 l=19.1
X2 cs vss vss sky130_fd_pr__res_high_po_1p41 l=20.5
.ends
.subckt kobolt_load ifp ifn vss
X0 ifn vss vss sky130_fd_pr__res_high_po_1p41 l=5.3
X1 ifp vss vss sky130_fd_pr__res_high_po_1p41 l=5.3
X2 ifp vss sky130_fd_pr__cap_mim_m3_1 l=23.3 w=23.3
.ends
"""


def test_top_level_is_flattened_onto_bench_nodes():
    lines = bench.flattened_top(TOP).split("\n")
    assert lines == ["xgm vdd 0 ibias rf d cs nbias ncas g4 g4 kobolt_gm",
                     "xlo lop lon gp gn gate_bias 0 kobolt_lo",
                     "xload ifp ifn 0 kobolt_load"]


@pytest.mark.parametrize("text", ["", TOP.replace("trim0 ", "")])
def test_garbled_top_level_is_refused(text):
    with pytest.raises(bench.NoiseError):
        bench.flattened_top(text)


def test_sources_are_found_by_their_nodes():
    found = bench.noise_devices(CELLS)
    assert found == {"m3": ["xgm.x8.", "xgm.x9."], "rs": ["xgm.x2."], "rl_p": ["xload.x1."], "rl_n": ["xload.x0."]}


def test_missing_load_resistor_is_refused():
    with pytest.raises(bench.NoiseError):
        bench.noise_devices(CELLS.replace("X0 ifn vss vss", "X0 ifn nowhere vss"))


def test_pick_sums_power_of_the_chosen_devices():
    totals = {"m.xgm.x8.msky130_fd_pr__nfet_01v8": np.array([3e-9]),
              "m.xgm.x80.msky130_fd_pr__nfet_01v8": np.array([5e-9]),
              "m.xgm.x9.msky130_fd_pr__nfet_01v8": np.array([4e-9]),
              "r.xgm.x2.x0.rbody": np.array([1e-9]), "r.xgm.x2.x0.rhead": np.array([2e-9])}
    assert bench.pick(totals, ["xgm.x8.", "xgm.x9."])[0] == pytest.approx(25e-18, rel=1e-12, abs=0)
    assert bench.pick(totals, ["xgm.x2."])[0] == pytest.approx(5e-18, rel=1e-12, abs=0)
    with pytest.raises(SimulationError):
        bench.pick(totals, ["xload.x1."])
