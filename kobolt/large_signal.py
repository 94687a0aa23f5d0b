# ----------------------------------------------------------------------------
# large_signal.py      compression, intermodulation and blocker bench
# ----------------------------------------------------------------------------

import concurrent.futures
import datetime
import math
import multiprocessing
import os
import re
import subprocess
import sys
from pathlib import Path
from time import process_time

import numpy as np

from kobolt import measure
from kobolt.rig import (GATE, IF_FREQUENCY, LO_FREQUENCY, RF_FREQUENCY, ROOT, SOURCES, TOP_LEVEL, Rig, deck,
                        environment, report)

# tones
SECOND_FREQUENCY  = LO_FREQUENCY + 12e6
BLOCKER_FREQUENCY = LO_FREQUENCY + 30e6
SMALL_SIGNAL      = 1e-3      # gate amplitude of the reference run, V

# transients
# A finer step at the default tolerances raises the solver's noise on every
# IF bin (-84 dBc at 10 ps, -65 dBc at 2.5 ps, one 1 mV tone pair at tt).
STEP            = 10e-12
ONE_TONE_STOP   = 200e-9
ONE_TONE_WINDOW = (100e-9, 200e-9)
TWO_TONE_STOP   = 600e-9
TWO_TONE_WINDOW = (100e-9, 600e-9)

# searches, gate amplitudes in V
COMPRESSION_LEVELS = (20e-3, 26e-3, 34e-3)
BLOCKER_LEVELS     = (20e-3, 26e-3, 34e-3)
SEARCH_RATIO       = 1.3
SEARCH_ROUNDS      = 3
DROP_DB            = 1.0
BACKOFF_DB         = (16.0, 10.0)
SLOPE_TOLERANCE    = 0.3

WORKERS = min(4, max(1, int(os.environ.get("LARGE_SIGNAL_WORKERS", "4"))))
SAVED = ["ifp", "ifn", GATE, "xdut.cs"]
OFFSET_SOURCE = ["vos", "gp", "gp_lo", "dc", "5m"]

# The second RF source sits in series with the first, behind the one 50 ohm resistor.
TWO_TONE_SOURCES = SOURCES.replace("rrf rf_s rf 50", "vrf2 rf_t rf_s dc 0 sin(0 %(rf2)g %(frf2)g)\nrrf rf_t rf 50")
if TWO_TONE_SOURCES == SOURCES:
    raise ImportError("large_signal: the RF source of kobolt.rig has changed; the second tone has no place")


# ----------------------------------------------------------------------------
# offset deck
# ----------------------------------------------------------------------------

def _elements(path, subcircuit):
    """Port list and element lines of one subcircuit in a SPICE file, comments dropped."""
    inside, ports, elements = False, None, []
    for line in Path(path).read_text().lower().split("\n"):
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", subcircuit]:
            inside, ports = True, words[2:]
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and not words[0].startswith(("*", ".")):
            elements.append(words)
    if ports is None:
        raise SystemExit(f"large_signal: no subcircuit {subcircuit} in {path}")
    return ports, elements


def check_offset_deck():
    """The offset deck must join the leaf cells exactly as the top level does, but for the gate path."""
    ports, elements = _elements(TOP_LEVEL, "kobolt")
    offset_ports, offset_elements = _elements(ROOT / "benches/large_signal_offset.sp", "kobolt_offset")
    joined = [["gp" if word == "gp_lo" else word for word in words] for words in offset_elements
              if words != OFFSET_SOURCE]
    if ports != offset_ports or sorted(elements) != sorted(joined) or len(joined) != len(offset_elements) - 1:
        raise SystemExit("large_signal: benches/large_signal_offset.sp no longer joins the cells as "
                         f"{TOP_LEVEL} does; bring its subcircuit up to date")


# ----------------------------------------------------------------------------
# one run
# ----------------------------------------------------------------------------

def _simulate(job):
    """One transient in its own ngspice session and folder; the tones and swings it gives."""
    setting = dict(job["setting"], rf2=job["second"], frf2=job["second_frequency"])
    folder = Path(setting["folder"]) / job["name"]
    folder.mkdir(parents=True, exist_ok=True)
    began = process_time()
    bench = "large_signal_offset" if job["offset"] else "large_signal"
    rig = Rig(deck(bench, setting, top_level=not job["offset"], rf=job["first"], sources=TWO_TONE_SOURCES), folder)
    rig.condition(setting["temp"], setting["vdd"], job["code"])
    time, data = rig.tran(SAVED, f"{job['stop']:g}", f"{STEP:g}")

    start, stop = job["window"]
    cpu = process_time() - began
    outputs = {}
    for frequency in job["outputs"]:
        outputs[frequency] = measure.differential(time, data["ifp"], data["ifn"], frequency, start, stop)
    return {"gate": {frequency: measure.tone(time, data[GATE], frequency, start, stop) for frequency in job["inputs"]},
            "output": {frequency: pair[0] for frequency, pair in outputs.items()},
            "common": {frequency: pair[1] for frequency, pair in outputs.items()},
            "cs": measure.extremes(time, data["xdut.cs"], start, stop),
            "cs_mean": measure.average(time, data["xdut.cs"], start, stop),
            "if_peak": measure.peak(time, [data["ifp"], data["ifn"]], start, stop),
            "if_low": min(measure.extremes(time, data[node], start, stop)[0] for node in ("ifp", "ifn")), "cpu": cpu}


def _job(setting, code, name, first, second=0.0, second_frequency=SECOND_FREQUENCY, offset=False):
    """A run with source amplitudes first and second. A second tone 2 MHz above the first
    is read with its products over the long window, a blocker or one tone over the short one."""
    if second_frequency == SECOND_FREQUENCY and second > 0:
        products = measure.intermodulation_frequencies(RF_FREQUENCY, second_frequency, LO_FREQUENCY)
        inputs, outputs = [RF_FREQUENCY, second_frequency], sorted({*sum(products.values(), ())})
        stop, window = TWO_TONE_STOP, TWO_TONE_WINDOW
    elif second_frequency == BLOCKER_FREQUENCY:
        inputs, outputs = [RF_FREQUENCY, second_frequency], [IF_FREQUENCY, second_frequency - LO_FREQUENCY]
        stop, window = ONE_TONE_STOP, ONE_TONE_WINDOW
    else:
        inputs, outputs, stop, window = [RF_FREQUENCY], [IF_FREQUENCY], ONE_TONE_STOP, ONE_TONE_WINDOW
    return {"setting": setting, "code": code, "name": name, "first": first, "second": second,
            "second_frequency": second_frequency, "offset": offset, "inputs": inputs, "outputs": outputs,
            "stop": stop, "window": window}


class Runner:
    """Runs of one point, spread over worker processes that each start their own ngspice."""

    def __init__(self, workers):
        # Each run gets a fresh spawned process, never a fork, because libngspice
        # keeps its circuits and vectors for the life of the process.
        self.pool = concurrent.futures.ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("spawn"),
                                                           max_tasks_per_child=1)
        self.count, self.cpu = 0, process_time()

    def run(self, jobs):
        for job in jobs:
            self.count += 1
            job["name"] = f"{self.count:02d}_{job['name']}"
        futures = [self.pool.submit(_simulate, job) for job in jobs]
        readings = [future.result() for future in futures]
        self.cpu += sum(reading["cpu"] for reading in readings)
        return readings

    def close(self):
        self.pool.shutdown(cancel_futures=True)


# ----------------------------------------------------------------------------
# searches
# ----------------------------------------------------------------------------

def _gain_db(reading):
    return 20 * math.log10(abs(reading["output"][IF_FREQUENCY]) / abs(reading["gate"][RF_FREQUENCY]))


def _search(runner, make_job, readings, level_of, reference_db):
    """Runs at further gate levels until the gain has fallen DROP_DB between two of them.

    readings are the runs made so far. Returns the interpolated level and every run.
    """
    for attempt in range(SEARCH_ROUNDS + 1):
        levels = [level_of(reading) for reading in readings]
        gains = [_gain_db(reading) for reading in readings]
        fall = reference_db - np.array(gains)
        if fall[np.argmin(levels)] < DROP_DB <= fall.max():
            return measure.compression_point(levels, gains, reference_db, DROP_DB), readings
        if attempt == SEARCH_ROUNDS:
            break
        if fall[np.argmin(levels)] >= DROP_DB:
            batch = [min(levels) / SEARCH_RATIO ** k for k in (1, 2)]
        else:
            batch = [max(levels) * SEARCH_RATIO ** k for k in (1, 2)]
        readings = readings + runner.run([make_job(level) for level in batch])
    raise measure.MeasureError(f"no {DROP_DB:g} dB fall of the gain between {min(levels) * 1e3:.2f} and "
                               f"{max(levels) * 1e3:.2f} mV in {len(readings)} runs")


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def two_tone_figures(readings, order, common=False, tolerance=SLOPE_TOLERANCE):
    """Intercept, slopes and products of two-tone runs, with the tone levels in dBm."""
    products = measure.intermodulation_frequencies(RF_FREQUENCY, SECOND_FREQUENCY, LO_FREQUENCY)
    tone_dbm, fundamentals, found = [], [], []
    for reading in readings:
        gate = [abs(reading["gate"][frequency]) for frequency in (RF_FREQUENCY, SECOND_FREQUENCY)]
        tone_dbm.append(measure.dbm(np.mean(gate)))
        fundamentals.append([reading["output"][frequency] for frequency in products["fundamental"]])
        source = reading["common" if common else "output"]
        found.append([source[frequency] for frequency in products["third" if order == 3 else "second"]])
    return (tone_dbm,) + measure.intercept(tone_dbm, fundamentals, found, order, tolerance)


def _report_intercept(name, product, tone_dbm, figure, product_slope, fundamental_slope, dbc):
    report(f"{product}_slope", product_slope)
    report(f"{name}_fund_slope" if name != "iip3" else "fund_slope", fundamental_slope)
    for label, level, value in zip(("low", "high"), tone_dbm, dbc):
        report(f"{name}_tone_{label}_dbm", level)
        report(f"{product}_{label}_dbc", value)

    # A product that does not rise at its order gives no intercept, so the
    # row reads as not measured rather than as a number from the wrong region.
    report(f"{name}_read", int(figure is not None))
    if figure is not None:
        report(f"{name}_dbm", figure)


def _trimmed(setting, frequency):
    """Trim code of the die, and the gate amplitude per volt of RF source at the row's corner.

    The ratio places each run's level; every figure uses the gate amplitude that the run itself reads.
    """
    rig = Rig(deck("large_signal", dict(setting, rf2=0.0, frf2=frequency), top_level=True,
                   sources=TWO_TONE_SOURCES), setting["folder"])
    code, trimmable = rig.trim()
    rig.condition(setting["temp"], setting["vdd"], code)
    rig.simulator.command("alter vrf acmag=1")
    rig.simulator.command(f"ac lin 1 {RF_FREQUENCY:g} {RF_FREQUENCY:g}")
    ratio = abs(complex(rig.simulator.vector(GATE)[0]))
    if not 0.1 < ratio < 1:
        raise measure.MeasureError(f"the gate takes {ratio:.3g} of the RF source, outside 0.1 to 1")
    return code, trimmable, ratio


def _report_swings(reading, reference):
    """Swings at cs and the IF nodes of one run, and the shift of the mean of cs."""
    low, high = reading["cs"]
    report("cs_min_v", low)
    report("cs_max_v", high)
    report("cs_shift_mv", (reading["cs_mean"] - reference["cs_mean"]) * 1e3)
    report("if_swing_v", reading["if_peak"])
    report("if_min_v", reading["if_low"])


def large_signal_bench(setting):
    typical = os.environ.get("SIGNOFF_CORNER") == "tt"
    if typical:
        check_offset_deck()
    code, trimmable, ratio = _trimmed(setting, SECOND_FREQUENCY)

    def one_tone(level):
        return _job(setting, code, f"one_{level * 1e3:.2f}mv", level / ratio)

    runner = Runner(WORKERS)
    try:
        reference, *first = runner.run([one_tone(level) for level in (SMALL_SIGNAL,) + COMPRESSION_LEVELS])
        reference_db = _gain_db(reference)
        p1db, _ = _search(runner, one_tone, first, lambda reading: abs(reading["gate"][RF_FREQUENCY]), reference_db)

        tones = [p1db * 10 ** (-backoff / 20) / ratio for backoff in BACKOFF_DB]
        jobs = [one_tone(p1db)]
        jobs += [_job(setting, code, f"two_{label}", tone, tone) for label, tone in zip(("low", "high"), tones)]
        if typical:
            jobs += [_job(setting, code, f"offset_{label}", tone, tone, offset=True)
                     for label, tone in zip(("low", "high"), tones)]
        compressed, *two_tone = runner.run(jobs)
    finally:
        runner.close()

    report("p1db_mv", p1db * 1e3)
    report("p1db_dbm", measure.dbm(p1db))
    report("cg_small_db", reference_db)
    report("p1db_fall_db", reference_db - _gain_db(compressed))
    _report_swings(compressed, reference)

    _report_intercept("iip3", "im3", *two_tone_figures(two_tone[:2], 3))
    if typical:
        # The second-order intercepts take the lower of the two levels' figures, whatever the slope.
        _report_intercept("iip2", "im2", *two_tone_figures(two_tone[2:], 2, tolerance=None))
        _report_intercept("im2_cm", "im2_cm", *two_tone_figures(two_tone[2:], 2, common=True, tolerance=None))
    report("code", code)
    report("trimmable", int(trimmable))
    report("cpu_minutes", runner.cpu / 60)


def blocker_bench(setting):
    code, trimmable, ratio = _trimmed(setting, BLOCKER_FREQUENCY)

    def blocked(level):
        return _job(setting, code, f"blocker_{level * 1e3:.2f}mv", SMALL_SIGNAL / ratio, level / ratio,
                    BLOCKER_FREQUENCY)

    runner = Runner(WORKERS)
    try:
        reference, *first = runner.run([blocked(level) for level in (0.0,) + BLOCKER_LEVELS])
        reference_db = _gain_db(reference)
        level, _ = _search(runner, blocked, first, lambda reading: abs(reading["gate"][BLOCKER_FREQUENCY]),
                           reference_db)
        (at_level,) = runner.run([blocked(level)])
    finally:
        runner.close()

    report("blocker_mv", level * 1e3)
    report("blocker_dbm", measure.dbm(level))
    report("wanted_mv", abs(reference["gate"][RF_FREQUENCY]) * 1e3)
    report("cg_small_db", reference_db)
    report("desense_db", reference_db - _gain_db(at_level))
    _report_swings(at_level, reference)
    report("code", code)
    report("trimmable", int(trimmable))
    report("cpu_minutes", runner.cpu / 60)


# ----------------------------------------------------------------------------
# records outside CI
# ----------------------------------------------------------------------------

EXTREMES = ["--at", "temp=-40,85", "--at", "vdd=1.62,1.98"]
CROSSINGS = "ss_rhigh,ff_rlow,sf,fs"
SIMULATIONS = os.environ.get("SIMULATIONS", "3")

# name: (document, make target, title, runs of (configuration, bench, corners, points))
RECORDS = {
    "large_signal": ("doc/large_signal.rst", "make large-signal", "Kobolt large signals, extracted core", [
        ("signoff/kobolt.toml", "large_signal", "tt", []),
        ("signoff/kobolt.toml", "large_signal", "tt,ss,ff", EXTREMES),
        ("corners/crossings.toml", "large_signal", CROSSINGS, EXTREMES)]),
    "blocker": ("doc/blocker.rst", "make blocker", "Kobolt blocker, extracted core", [
        ("signoff/kobolt.toml", "blocker", "tt,ss,ff", [])]),
}

ROW_LINES = (" A row line judges a stretch row, which gates nothing. signoff judges every row at every point "
             "of a run, so a row can read as missed or not measured at a point that it does not list (iip2_tt "
             "at ss and ff, for one, where the bench makes no offset runs).")

LARGE_COLUMNS = [("P1dB (mV)", "p1db_mv", 1), ("P1dB (dBm)", "p1db_dbm", 1), ("IIP3 (dBm)", "iip3_dbm", 1),
                 ("IM3 slope", "im3_slope", 2), ("cs min (V)", "cs_min_v", 3), ("cs max (V)", "cs_max_v", 3),
                 ("cs shift (mV)", "cs_shift_mv", 1), ("IF peak (V)", "if_swing_v", 3), ("IF min (V)", "if_min_v", 3),
                 ("CG (dB)", "cg_small_db", 2)]
OFFSET_COLUMNS = [("IIP2 (dBm)", "iip2_dbm", 1), ("IM2 slope", "im2_slope", 2),
                  ("CM IM2 (dBm)", "im2_cm_dbm", 1), ("CM slope", "im2_cm_slope", 2)]
BLOCKER_COLUMNS = [("blocker (mV)", "blocker_mv", 1), ("blocker (dBm)", "blocker_dbm", 1),
                   ("desense (dB)", "desense_db", 2), ("cs min (V)", "cs_min_v", 3), ("cs max (V)", "cs_max_v", 3),
                   ("cs shift (mV)", "cs_shift_mv", 1), ("IF peak (V)", "if_swing_v", 3), ("IF min (V)", "if_min_v", 3)]


def _figures(folder):
    """Figures of each point of one run, from the output that the bench printed there."""
    points = {}
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        header = (log.parent / "header.spice").read_text()
        temp = re.search(r"^\.temp\s+(\S+)", header, re.M)
        vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M)
        corner = re.sub(r"_temp_.*", "", log.parent.name)
        label = corner + (f", {float(temp[1]):g} C, {float(vdd[1]):g} V" if temp and vdd else "")
        lines = (line.split("=") for line in log.read_text().split("\n") if "=" in line)
        points[label] = {name.strip(): float(value) for name, value in lines}
    return points


def _table(points, columns, introduction):
    rows = [["point"] + [title for title, _, _ in columns]]
    for label, figures in points.items():
        if all(name not in figures for _, name, _ in columns):
            continue
        rows.append([label] + [f"{figures[name]:.{digits}f}" if name in figures else "not read"
                               for _, name, digits in columns])
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]] + [rule]
    return introduction + "\n\n" + "\n".join(lines) + "\n"


def _lowest(points, name, title, unit):
    found = [(figures[name], label) for label, figures in points.items() if name in figures]
    if not found:
        return f"No point gave {title}."
    value, label = min(found)
    return f"The lowest {title} is {value:.1f} {unit}, at {label}."


def record(name):
    """Runs one record's design runs and writes their output into its document."""
    document, make, heading, runs = RECORDS[name]
    environment_ = dict(os.environ, LARGE_SIGNAL_WORKERS="1")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    tree = f"the working tree of commit {commit}" + (" with uncommitted changes" if changed else "")
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    sections, points, failed = [], {}, 0
    for number, (configuration, bench, corners, extra) in enumerate(runs, 1):
        out = f"build/{name}/run{number}"
        command = ["signoff", "sim", configuration, bench, "--corner", corners, "--samples", "0",
                   "-j", SIMULATIONS, "--out", out, *extra]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment_)
        print(f"{' '.join(command)}: exit {result.returncode}", flush=True)
        failed |= result.returncode != 0
        points.update(_figures(ROOT / out))
        outcome = ("The run ended normally." if result.returncode == 0 else
                   f"The run failed with exit status {result.returncode}.")
        body = "\n".join("   " + line for line in (result.stdout + result.stderr).rstrip().split("\n"))
        title = f"2.{number} {bench}, {corners.replace(',', ', ')}" + (", twelve points" if extra else "")
        sections.append(f"{title}\n{'-' * len(title)}\n\n{outcome} It was started as "
                        f"``{' '.join(command)}``.\n\n::\n\n{body}\n")

    if name == "large_signal":
        tables = (_table(points, LARGE_COLUMNS, "The figures of every point are listed below.") + "\n"
                  + _tables_note(points) + "\n"
                  + _table(points, OFFSET_COLUMNS, "The second-order figures, with the 5 mV gate offset, "
                           "are listed below for the points of the typical corner."))
    else:
        tables = _table(points, BLOCKER_COLUMNS, "The blocker level of every corner is listed below.")
    (ROOT / document).write_text(
        f".. {'-' * 76}\n.. {Path(document).name}      {make} output, generated\n.. {'-' * 76}\n"
        f".. Generated by kobolt/large_signal.py; do not edit.\n\n"
        f"{'=' * len(heading)}\n{heading}\n{'=' * len(heading)}\n\n"
        f"These design runs were made by ``{make}`` on {tree}, {stamp}. Every run simulates kobolt_gm, "
        "kobolt_pair and kobolt_load from their extracted layouts (capacitance only) and kobolt_lo and "
        "kobolt_vgbias from their schematics. Each die is trimmed at 27 C and 1.8 V and then held. Input "
        "levels are peak amplitudes at the M3 gate, in dBm as V^2 / (2 x 50 ohm).\n\n"
        f"1 Figures\n=========\n\n{tables}\n2 Runs\n======\n\nEach run's output follows as printed, "
        f"failures included.{ROW_LINES if name == 'large_signal' else ''}\n\n" + "\n".join(sections))
    return 1 if failed else 0


def _tables_note(points):
    return " ".join([_lowest(points, "p1db_mv", "P1dB", "mV"), _lowest(points, "iip3_dbm", "IIP3", "dBm")]) + "\n"


BENCHES = {"rows": large_signal_bench, "blocker": blocker_bench}


def main(argv):
    if argv[:1] == ["record"] and len(argv) == 2 and argv[1] in RECORDS:
        sys.exit(record(argv[1]))
    mode = argv[0] if argv else "rows"
    if len(argv) > 1 or mode not in BENCHES:
        raise SystemExit(f"usage: python3 -m kobolt.large_signal [{'|'.join(BENCHES)} | record "
                         f"{'|'.join(RECORDS)}]")
    BENCHES[mode](environment())


if __name__ == "__main__":
    main(sys.argv[1:])
