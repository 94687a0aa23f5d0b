# ----------------------------------------------------------------------------
# test_post.py      start-up figures from written files
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kobolt import measure, post
from test_measure import settling

def write(path, names, columns):
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.array(columns).T)
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def figures(capsys):
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    return {key: float(value) for key, value in printed.items()}


def write_run(folder, name, bias, current):
    time = np.linspace(0, 20e-6, 200001)
    supply = np.clip(time / 1e-6, 0, 1) * 1.8
    write(folder / name, ["time", "vdd", "vg", "vsup#branch"], [time, supply, bias, -current])


@pytest.mark.parametrize("slow", ["bias", "current"])
def test_startup_reports_the_later_settling(tmp_path, capsys, slow):
    _, fast = settling(0.5e-6)
    _, late = settling(2e-6)
    bias, current = (late, fast) if slow == "bias" else (fast, late)
    write_run(tmp_path, "startup.txt", bias, current)
    write_run(tmp_path, "startup_late.txt", fast, fast)
    write_op(tmp_path, bias[-1], current[-1])
    post.startup(tmp_path)
    expected = 1e-6 + 2e-6 * np.log(100) - 0.9e-6
    assert figures(capsys)["settle_us"] == pytest.approx(expected * 1e6, rel=0.01)


@pytest.mark.parametrize("slow", ["startup.txt", "startup_late.txt"])
def test_startup_reports_the_worse_order(tmp_path, capsys, slow):
    _, fast = settling(0.5e-6)
    _, late = settling(1e-6, delay=4e-6)
    for name in ("startup.txt", "startup_late.txt"):
        values = late if name == slow else fast
        write_run(tmp_path, name, values, values)
    write_op(tmp_path, fast[-1], fast[-1])
    post.startup(tmp_path)
    printed = figures(capsys)
    expected = 4e-6 + 1e-6 * np.log(100) - 0.9e-6
    assert printed["settle_us"] == pytest.approx(expected * 1e6, rel=0.01)
    other = "settle_early_us" if slow == "startup_late.txt" else "settle_late_us"
    assert printed[other] < 0.5 * printed["settle_us"]


def test_startup_fails_without_the_late_run(tmp_path):
    _, values = settling(1e-6)
    write_run(tmp_path, "startup.txt", values, values)
    write_op(tmp_path, values[-1], values[-1])
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def write_op(folder, bias, current):
    write(folder / "startup_op.txt", ["v-sweep", "vdd", "vg", "vsup#branch"], [[0], [1.8], [bias], [-current]])


@pytest.mark.parametrize("away", ["startup.txt", "startup_late.txt"])
def test_startup_fails_away_from_operating_point(tmp_path, away):
    _, values = settling(1e-6)
    for name in ("startup.txt", "startup_late.txt"):
        bias = values * 1.05 if name == away else values
        write_run(tmp_path, name, bias, values)
    write_op(tmp_path, values[-1], values[-1])
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_startup_fails_on_wrong_columns(tmp_path):
    time, values = settling(1e-6)
    write_run(tmp_path, "startup.txt", values, values)
    write(tmp_path / "startup_late.txt", ["time", "vdd", "vg"], [time, values, values])
    write_op(tmp_path, values[-1], values[-1])
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)
