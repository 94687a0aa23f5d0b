# ----------------------------------------------------------------------------
# test_antenna.py      reading Magic's antenna check output
# ----------------------------------------------------------------------------

import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from kobolt import antenna

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def case(name, cell):
    return antenna.read(CASES / f"antenna_{name}.log", cell)


# clean runs and extraction warnings
def test_clean_run_passes():
    result = case("clean", "kobolt_lo")
    assert result.violations == []
    assert result.others == []
    assert antenna.report(result)[-1] == "kobolt_lo: pass, 0 antenna violations, 0 other feedback entries"


def test_extraction_warnings_are_not_violations():
    result = case("warnings", "kobolt_pair")
    assert result.violations == []
    assert [entry.text for entry in result.others] == \
        ["device missing 1 terminal; connecting remainder to node vss"] * 2
    lines = antenna.report(result)
    assert lines[0] == "kobolt_pair: note, 2 x other feedback: device missing 1 terminal; connecting remainder to node vss"
    assert lines[-1].startswith("kobolt_pair: pass, 0 antenna violations")


# violations
def test_one_violation_exactly():
    result = case("one", "one")
    assert len(result.violations) == 1
    violation = result.violations[0]
    assert violation.plane == "metal1"
    assert violation.ratio == 483.121
    assert violation.limit == 400
    assert violation.gate == (58, 0, 88, 200)
    assert violation.antenna == (91, 278, 149, 293)
    assert violation.nets == ["ga"]
    assert result.others == []


def test_metal_crossing_the_gate_does_not_name_the_net():
    # the gate tile's own mark carries vss from a strap above it
    assert case("one", "one").violations[0].nets == ["ga"]


def test_report_of_one_violation():
    lines = antenna.report(case("one", "one"))
    assert lines == [
        "one: gate net ga, metal1, ratio 483.121 > limit 400, gate (0.290, 0.000) to (0.440, 1.000) um",
        "one: FAIL, 1 antenna violations, 0 other feedback entries",
    ]


@pytest.mark.parametrize("order", ["gb_ga", "ga_gb"])
def test_two_violations_in_either_order(order):
    result = case(f"two_{order}", "two")
    found = {violation.nets[0]: violation for violation in result.violations}
    assert [violation.nets for violation in result.violations] == [[net] for net in order.split("_")]
    assert (found["gb"].plane, found["gb"].ratio, found["gb"].limit) == ("metal2", 723.222, 400)
    assert (found["ga"].plane, found["ga"].ratio, found["ga"].limit) == ("metal1", 5123.5, 4487.16)
    assert found["gb"].gate == (2058, 0, 2088, 200)
    assert found["ga"].gate == (58, 0, 88, 200)
    assert found["gb"].instance == "two"
    assert found["ga"].instance == ""


# broken output
def test_truncated_output_fails():
    with pytest.raises(antenna.AntennaError, match="ends early"):
        case("truncated", "one")


def test_garbled_violation_fails():
    with pytest.raises(antenna.AntennaError, match="lacks its ratio or gate"):
        case("garbled", "one")


def test_missing_file_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="cannot read"):
        antenna.read(tmp_path / "absent.log", "one")


def test_other_cell_fails():
    with pytest.raises(antenna.AntennaError, match="did not load kobolt_gm"):
        case("one", "kobolt_gm")


@pytest.mark.parametrize("name, cell, old, new, message", [
    ("clean", "kobolt_lo", "antenna cell kobolt_lo", "antenna missing kobolt_lo", "no cell kobolt_lo"),
    ("one", "one", "antenna box 4 91 278 149 293", "antenna box 4 91 278 149 294", "antenna rectangle"),
    ("one", "one", "antenna feedback 4", "antenna feedback 5", "5 feedback entries"),
    ("clean", "kobolt_lo", "antennacheck finished.\n", "", "did not finish"),
], ids=["cell absent from the GDS", "violation without its marks", "wrong feedback count",
        "unfinished antennacheck"])
def test_damaged_output_fails(name, cell, old, new, message):
    text = (CASES / f"antenna_{name}.log").read_text()
    assert old in text
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.parse(text.replace(old, new), cell)


def test_lost_debug_lines_fail():
    text = (CASES / "antenna_one.log").read_text()
    text = text[:text.index("Cell: one")]
    with pytest.raises(antenna.AntennaError, match="do not agree"):
        antenna.parse(text, "one")


# running Magic
def fake_magic(tmp_path, monkeypatch, body):
    program = tmp_path / "bin" / "magic"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{program.parent}:{os.environ['PATH']}")


@pytest.fixture
def gds(tmp_path):
    path = tmp_path / "one.gds"
    path.write_bytes(b"")
    return path


def test_run_reads_magic_output(tmp_path, gds, monkeypatch):
    fake_magic(tmp_path, monkeypatch, f"cat {CASES / 'antenna_one.log'}")
    result = antenna.run("one", gds=gds, scratch=tmp_path / "scratch")
    assert [(violation.nets, violation.ratio) for violation in result.violations] == [(["ga"], 483.121)]
    assert "antennacheck debug\nantennacheck\n" in (tmp_path / "scratch" / "antenna.tcl").read_text()


def test_magic_exit_status_fails(tmp_path, gds, monkeypatch):
    fake_magic(tmp_path, monkeypatch, f"cat {CASES / 'antenna_clean.log'}; exit 3")
    with pytest.raises(antenna.AntennaError, match="status 3"):
        antenna.run("kobolt_lo", gds=gds, scratch=tmp_path / "scratch")


def test_magic_time_out_fails(tmp_path, gds, monkeypatch):
    fake_magic(tmp_path, monkeypatch, "exec sleep 30")
    monkeypatch.setattr(antenna, "TIMEOUT", 0.2)
    with pytest.raises(antenna.AntennaError, match="ran past"):
        antenna.run("one", gds=gds, scratch=tmp_path / "scratch")


def test_magic_not_installed_fails(gds, tmp_path, monkeypatch):
    monkeypatch.setattr(antenna.shutil, "which", lambda name: None)
    with pytest.raises(antenna.AntennaError, match="not installed"):
        antenna.run("one", gds=gds, scratch=tmp_path / "scratch")


def test_missing_magicrc_fails(gds, tmp_path):
    with pytest.raises(antenna.AntennaError, match="nokit"):
        antenna.run("one", gds=gds, rcfile=Path("/opt/nokit/libs.tech/magic/nokit.magicrc"), scratch=tmp_path)


def test_command_fails_on_missing_gds():
    done = subprocess.run([sys.executable, "-m", "kobolt.antenna", "kobolt_absent"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stdout.startswith("kobolt_absent: ERROR, antenna check could not run:")
    assert "kobolt_absent.gds does not exist" in done.stdout


# Magic itself on a drawn gate
# One 0.15 x 1 um nfet gate carries a met1 wire 0.3 um wide. Its sidewall is
# about 2 x length x 0.36 um, so 100 um gives a ratio near 480 against the
# limit of 400 and 50 um near 240.
def gate_with_wire(path, length):
    sys.path.insert(0, str(ROOT / "layout"))
    import klayout.db as db
    from primitives import box, tap

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("one")
    box(cell, "diff", 0.0, 0.0, 1.0, 1.0)
    box(cell, "nsdm", -0.125, -0.125, 1.125, 1.125)
    box(cell, "poly", 0.425, -0.13, 0.575, 1.6)
    box(cell, "poly", 0.335, 1.25, 0.665, 1.6)
    box(cell, "npc", 0.315, 1.23, 0.685, 1.62)
    box(cell, "licon", 0.415, 1.34, 0.585, 1.51)
    box(cell, "li", 0.415, 1.26, 0.585, 1.59)
    box(cell, "mcon", 0.415, 1.34, 0.585, 1.51)
    box(cell, "met1", 0.35, 1.28, 0.65 + length, 1.58)
    tap(cell, -1.5, 0.0, -1.0, 1.0)
    layout.write(str(path))


@pytest.mark.parametrize("length, violates", [(100.0, True), (50.0, False)])
def test_magic_on_a_gate_with_a_known_wire(tmp_path, length, violates):
    gate_with_wire(tmp_path / "one.gds", length)
    result = antenna.run("one", gds=tmp_path / "one.gds", scratch=tmp_path / "scratch")
    if not violates:
        assert result.violations == []
        return
    assert [violation.plane for violation in result.violations] == ["metal1"]
    assert result.violations[0].limit == 400
    assert 440 < result.violations[0].ratio < 530
