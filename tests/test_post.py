# ----------------------------------------------------------------------------
# test_post.py      stability and start-up figures from written files
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from kobolt import measure, post
from test_measure import probe_data, settling

LOOPS = ("loop_m4", "loop_bias_c0", "loop_bias_c31")


def write(path, names, columns):
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.array(columns).T)
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def write_loop(folder, name, second_pole):
    frequency = np.logspace(3, 10, 351)
    drive, back, probe, _ = probe_data(frequency, 1000, [1e4, second_pole])
    write(folder / f"{name}_v.txt", ["frequency", "a", "b", "c", "d"], [frequency, drive.real, drive.imag, back.real, back.imag])
    write(folder / f"{name}_i.txt", ["frequency", "e", "f"], [frequency, probe.real, probe.imag])


def margins(capsys):
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    return {key: float(value) for key, value in printed.items()}


@pytest.mark.parametrize("worst", LOOPS)
def test_stability_reports_the_lowest_margin(tmp_path, capsys, worst):
    for name in LOOPS:
        write_loop(tmp_path, name, 3e6 if name == worst else 100e6)
    post.stability(tmp_path)
    figures = margins(capsys)
    assert figures["pm_deg"] == pytest.approx(figures[worst[5:] + "_pm_deg"])
    assert figures["pm_deg"] < 45 < min(figures[name[5:] + "_pm_deg"] for name in LOOPS if name != worst)


def test_stability_fails_on_missing_file(tmp_path):
    for name in LOOPS[:2]:
        write_loop(tmp_path, name, 100e6)
    with pytest.raises(measure.MeasureError):
        post.stability(tmp_path)


def test_stability_fails_on_garbled_file(tmp_path):
    for name in LOOPS:
        write_loop(tmp_path, name, 100e6)
    path = tmp_path / "loop_bias_c0_i.txt"
    path.write_text(path.read_text().replace("e", "x", 40))
    with pytest.raises(measure.MeasureError):
        post.stability(tmp_path)


@pytest.mark.parametrize("slow", ["bias", "current"])
def test_startup_reports_the_later_settling(tmp_path, capsys, slow):
    time, fast = settling(0.5e-6)
    _, late = settling(2e-6)
    supply = np.clip(time / 1e-6, 0, 1) * 1.8
    bias, current = (late, fast) if slow == "bias" else (fast, late)
    write(tmp_path / "startup.txt", ["time", "vdd", "vg", "vsup#branch"], [time, supply, bias, -current])
    write_op(tmp_path, bias[-1], current[-1])
    post.startup(tmp_path)
    reference = 0.9e-6
    expected = 1e-6 + 2e-6 * np.log(100) - reference
    assert margins(capsys)["settle_us"] == pytest.approx(expected * 1e6, rel=0.01)


def write_op(folder, bias, current):
    write(folder / "startup_op.txt", ["v-sweep", "vdd", "vg", "vsup#branch"], [[0], [1.8], [bias], [-current]])


def test_startup_fails_away_from_operating_point(tmp_path):
    time, values = settling(1e-6)
    supply = np.clip(time / 1e-6, 0, 1) * 1.8
    write(tmp_path / "startup.txt", ["time", "vdd", "vg", "vsup#branch"], [time, supply, values, -values])
    write_op(tmp_path, values[-1] * 1.05, values[-1])
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


def test_startup_fails_on_wrong_columns(tmp_path):
    time, values = settling(1e-6)
    write(tmp_path / "startup.txt", ["time", "vdd", "vg"], [time, values, values])
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)
