# ----------------------------------------------------------------------------
# test_wiring.py      net capacitance of extracted netlists
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from kobolt import wiring

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "wiring_small.spice"
ROOT = Path(__file__).resolve().parent.parent


# known sums
def test_sums_of_small_netlist():
    totals = wiring.net_capacitance(SMALL, ["a", "b", "vss", "inner"])
    assert totals["a"] == pytest.approx(1.5 + 2 + 3.25, rel=1e-9)
    assert totals["b"] == pytest.approx(2 + 250 + 0.2, rel=1e-9)
    assert totals["vss"] == pytest.approx(1.5 + 250 + 3.25 + 7, rel=1e-9)
    assert totals["inner"] == pytest.approx(7, rel=1e-9)


def test_net_with_no_capacitor_reads_zero():
    assert wiring.net_capacitance(SMALL, ["quiet"]) == {"quiet": 0.0}


def test_net_names_ignore_case():
    assert wiring.net_capacitance(SMALL, ["A"])["A"] == pytest.approx(6.75, rel=1e-9)


@pytest.mark.parametrize("text, farads", [
    ("1.5e-15", 1.5e-15), ("2f", 2e-15), ("3.25fF", 3.25e-15), ("0.25p", 0.25e-12),
    ("1MEG", 1e6), ("4m", 4e-3), (".5n", 0.5e-9), ("7", 7.0),
])
def test_values_and_suffixes(text, farads):
    assert wiring.value(text) == pytest.approx(farads, rel=1e-12)


def test_command_prints_each_net(capsys):
    result = subprocess.run([sys.executable, "-m", "kobolt.wiring", str(SMALL), "a", "b"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.split("\n")[:2] == ["a_ff = 6.75", "b_ff = 252.2"]


# missing and garbled input
def test_missing_file_fails(tmp_path):
    with pytest.raises(wiring.WiringError):
        wiring.net_capacitance(tmp_path / "absent.spice", ["a"])


def test_unknown_net_fails():
    with pytest.raises(wiring.WiringError, match="net d "):
        wiring.net_capacitance(SMALL, ["a", "d"])


@pytest.mark.parametrize("line", [
    "C0 a vss 1.5e-15x", "C0 a vss", "C0 a vss {cwire}", "C0 a vss c=1.5f", "C0 a vss 1.5f tc1=0.1",
    "C0 a vss -1.5f", "C0 a vss 1..5f",
])
def test_garbled_capacitor_fails(tmp_path, line):
    path = tmp_path / "garbled.spice"
    path.write_text(SMALL.read_text().replace("C0 a vss 1.5e-15", line))
    assert line in path.read_text()
    with pytest.raises(wiring.WiringError):
        wiring.net_capacitance(path, ["a"])


def test_continuation_without_element_fails(tmp_path):
    path = tmp_path / "orphan.spice"
    path.write_text("+ a vss 1f\n" + SMALL.read_text())
    with pytest.raises(wiring.WiringError):
        wiring.net_capacitance(path, ["a"])


def test_included_file_fails(tmp_path):
    path = tmp_path / "included.spice"
    path.write_text(SMALL.read_text().replace(".ends small", ".include more.spice\n.ends small"))
    with pytest.raises(wiring.WiringError):
        wiring.net_capacitance(path, ["a"])


@pytest.mark.parametrize("arguments", [["absent.spice", "a"], [str(SMALL), "d"], [str(SMALL)]])
def test_command_fails_with_message(arguments):
    result = subprocess.run([sys.executable, "-m", "kobolt.wiring", *arguments],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.strip() and not result.stdout
