# ----------------------------------------------------------------------------
# test_bench.py      device listing of the bias generator's headroom bench
# ----------------------------------------------------------------------------

import pytest

from kobolt import bench

NETLIST = """* two cells
.subckt other a b
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt kobolt_vgbias vdd vss tap
X0 tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58
+ as=2.9 ps=20.58 w=10 l=2
X1 fixed1 vg vss sky130_fd_pr__res_high_po w=1.41 l=12.43
xsw tap trim0 sel vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
C0 vg vss 1.2f
.ends
"""


def test_cell_devices_reads_one_subcircuit(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    devices = bench.cell_devices(path, "kobolt_vgbias")
    assert devices == [("x0", "tail", "pgate", "vdd", "sky130_fd_pr__pfet_01v8_lvt"),
                       ("xsw", "tap", "trim0", "sel", "sky130_fd_pr__nfet_01v8_lvt")]


def test_cell_devices_fails_on_a_missing_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("kobolt_vgbias", "kobolt_other"))
    with pytest.raises(SystemExit):
        bench.cell_devices(path, "kobolt_vgbias")


def test_bias_codes_hold_the_spread_and_both_ends():
    assert bench._bias_codes(14) == [0] + list(range(6, 23)) + [31]
    assert bench._bias_codes(3) == list(range(0, 12)) + [31]
    assert bench._bias_codes(30) == [0] + list(range(22, 32))
