# ----------------------------------------------------------------------------
# test_ngspice.py      in-process ngspice simulator
# ----------------------------------------------------------------------------

import pytest

from kobolt.ngspice import Simulator, SimulationError

DIVIDER = """* divider
v1 a 0 dc 1.2
r1 a b 2k
r2 b 0 1k
.end
"""


def divider(folder, start=False):
    path = folder / "divider.sp"
    path.write_text(DIVIDER)
    simulator = Simulator(start=start)
    simulator.load(path)
    simulator.command("op")
    return simulator


def test_operating_point_and_alter(tmp_path):
    simulator = divider(tmp_path)
    assert simulator.value("b") == pytest.approx(0.4, rel=1e-9)
    simulator.command("alter v1 dc=0.6")
    simulator.command("op")
    assert simulator.value("b") == pytest.approx(0.2, rel=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        Simulator().load(tmp_path / "absent.sp")


def test_unknown_model_fails(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text("* bad\nm1 d g 0 0 nokit_nfet w=1u l=1u\nv1 d 0 1\nv2 g 0 1\n.end\n")
    simulator = Simulator()
    with pytest.raises(SimulationError):
        simulator.load(path)
        simulator.command("op")


def test_unknown_vector_fails(tmp_path):
    simulator = divider(tmp_path)
    with pytest.raises(SimulationError):
        simulator.vector("nowhere")


def test_start_file_is_replayed(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("* start\nset ngbehavior=hsa\nset num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    simulator = divider(tmp_path, start=True)
    assert any("Compatibility modes selected: hs a" in line for line in simulator.lines)


def test_missing_start_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("HOME", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SimulationError):
        Simulator(start=True)
