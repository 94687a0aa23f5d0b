# ----------------------------------------------------------------------------
# test_model_bench.py      noise contributions of the model bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kobolt.model_bench import TRANSCONDUCTOR, devices
from kobolt.ngspice import SimulationError


def run(**extra):
    """Vectors as a .noise run with contributions names them, two frequencies."""
    m3 = np.array([3e-9, 1e-9])
    r_load = np.array([4e-9, 2e-9])
    vectors = {
        "onoise.m.xgm.x8.msky130_fd_pr__nfet_01v8": m3,
        "onoise.m.xgm.x8.msky130_fd_pr__nfet_01v8.id": m3 * 0.9,
        "onoise.m.xgm.x8.msky130_fd_pr__nfet_01v8.1overf": m3 * 0.4,
        "onoise_r.xload.x0.x0.rbody": r_load,
        "onoise_r.xload.x0.x0.rbody_thermal": r_load,
        "onoise_r.xload.x0.x0.rbody_1overf": 0 * r_load,
        "inoise_spectrum": np.array([1.0, 1.0]),
        "onoise_spectrum": np.hypot(m3, r_load),
    }
    vectors.update(extra)
    return vectors


# known answers
def test_each_device_once_without_its_parts():
    totals = devices(run())
    assert sorted(totals) == ["m.xgm.x8.msky130_fd_pr__nfet_01v8", "r.xload.x0.x0.rbody"]
    assert totals["r.xload.x0.x0.rbody"] == pytest.approx([4e-9, 2e-9])


def test_transconductor_prefix_splits_the_devices():
    totals = devices(run())
    inside = [name for name in totals if name.startswith(TRANSCONDUCTOR)]
    assert inside == ["m.xgm.x8.msky130_fd_pr__nfet_01v8"]


# missing or garbled input
def test_parts_that_do_not_add_up_fail():
    with pytest.raises(SimulationError):
        devices(run(onoise_spectrum=np.array([5e-9, 2.2e-9]) * 2))


def test_missing_spectrum_fails():
    vectors = run()
    del vectors["onoise_spectrum"]
    with pytest.raises(SimulationError):
        devices(vectors)


def test_no_contributions_fail():
    with pytest.raises(SimulationError):
        devices({"onoise_spectrum": np.array([1e-9]), "inoise_spectrum": np.array([1e-9])})
