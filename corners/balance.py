# ----------------------------------------------------------------------------
# balance.py      transconductor and load balance sweep, recorded in doc/
# ----------------------------------------------------------------------------
# Writes doc/balance.rst, a generated file. Each balance is a copy of the tree
# under build/balance/ whose kobolt_gm and kobolt_load schematics are rescaled,
# simulated with --schematic at the worst points of each figure.

import concurrent.futures
import datetime
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/kobolt.toml"

# n, M3 and M3c fingers, M4 fingers, RL length and CL side in um
BALANCES = [
    (1, 64, 12, 5.3,  23.3),
    (2, 32, 6,  16.0, 13.5),
    (4, 16, 3,  45.0, 4.0),
]

# bench, corner, temperature and supply
RUNS = [
    ("gain",         "tt", 27,  1.8),
    ("gain",         "ss", 85,  1.62),
    ("gm_block",     "tt", 27,  1.8),
    ("model",        "ss", -40, 1.62),
    ("model",        "ss", 85,  1.62),
    ("large_signal", "ss", -40, 1.62),
    ("large_signal", "ff", -40, 1.98),
]

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()


# ----------------------------------------------------------------------------
# variants
# ----------------------------------------------------------------------------

def _fingers(text, device):
    match = re.search(rf"^{device}\s.*\bnf=(\d+)", text, re.M)
    if not match:
        raise SystemExit(f"balance: {device} has no nf= in cells/kobolt_gm.sp")
    return int(match.group(1))


def _scale(line, factor):
    """w, nf and the junction areas and perimeters of one device line times factor."""
    def times(match):
        return f"{match.group(1)}={float(match.group(2)) * factor:.6g}"
    head, _, comment = line.partition("$")
    head = re.sub(r"\b(w|nf|ad|as|pd|ps)=([0-9.]+)", times, head)
    return head + ("$" + comment if comment else "")


def variant(n, m3, m4, rl_length, cl_side):
    folder = ROOT / "build/balance" / f"n{n}"
    if folder.exists():
        shutil.rmtree(folder)
    for name in git("ls-files", "-co", "--exclude-standard").split("\n"):
        source = ROOT / name
        if source.is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, folder / name)
    # signoff looks for the drawn cells' GDS even when it simulates the schematics
    if (ROOT / "build/gds").is_dir():
        shutil.copytree(ROOT / "build/gds", folder / "build/gds")

    gm = (folder / "cells/kobolt_gm.sp").read_text()
    factors = {"xm3": m3 / _fingers(gm, "xm3"), "xm3c": m3 / _fingers(gm, "xm3c"), "xm4": m4 / _fingers(gm, "xm4")}
    lines = [_scale(line, factors[line.split()[0]]) if line.split()[:1] and line.split()[0] in factors else line
             for line in gm.split("\n")]
    (folder / "cells/kobolt_gm.sp").write_text("\n".join(lines))

    load = (folder / "cells/kobolt_load.sp").read_text()
    load, resistors = re.subn(r"^(xrl[pn] .*\bw=1\.41 l=)[0-9.]+", rf"\g<1>{rl_length}", load, flags=re.M)
    load, capacitors = re.subn(r"^(xcl[pn] .*\bw=)[0-9.]+ l=[0-9.]+", rf"\g<1>{cl_side} l={cl_side}", load, flags=re.M)
    if (resistors, capacitors) != (2, 2):
        raise SystemExit("balance: cells/kobolt_load.sp no longer has the two RL and two CL lines")
    (folder / "cells/kobolt_load.sp").write_text(load)
    return folder


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def figures(folder, bench, corner, temp, vdd):
    """Every 'name = value' that one schematic run of a bench prints, and its exit status."""
    out = folder / "runs" / f"{bench}_{corner}_{temp}_{vdd}"
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", corner, "--samples", "0",
               "--at", f"temp={temp}", "--at", f"vdd={vdd}", "--out", str(out)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    values = {}
    for log in sorted(out.glob(f"spec/{bench}/*/command.log")) + sorted(out.glob(f"spec/{bench}/*/run.log")):
        for line in log.read_text().split("\n"):
            if match := FIGURE.match(line.strip()):
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return result.returncode, values, (result.stdout + result.stderr).strip().split("\n")[-3:]


def worst(read, bench, name, pick, digits):
    """The worst of one figure over a bench's points; a point that did not print it is named."""
    found = [values.get(name) for (run, _, _), values in read.items() if run == bench]
    if not found or None in found:
        return "not read"
    return f"{pick(found):.{digits}f}"


def cell(values, name, scale=1.0, digits=2):
    return f"{values[name] * scale:.{digits}f}" if name in values else "not read"


def sweep(n, m3, m4, rl_length, cl_side):
    """One balance: its table row and the runs that failed."""
    folder = variant(n, m3, m4, rl_length, cl_side)
    read, failures = {}, []
    for bench, corner, temp, vdd in RUNS:
        status, values, tail = figures(folder, bench, corner, temp, vdd)
        print(f"n = {n}: {bench} {corner} {temp} C {vdd} V exit {status}", flush=True)
        if status:
            failures.append(f"n = {n}, {bench} at {corner}, {temp} C, {vdd} V: exit {status}, " + " ".join(tail))
        read[(bench, corner, temp)] = values
    typical = read[("gain", "tt", 27)]
    row = [str(n), cell(typical, "gm3_ms"), f"{rl_length}", cell(read[("gm_block", "tt", 27)], "zd_1g_ohm", digits=0),
           cell(typical, "k"), cell(read[("gain", "ss", 85)], "cg_db"),
           worst(read, "large_signal", "p1db_mv", min, 1), worst(read, "large_signal", "iip3_dbm", min, 1),
           worst(read, "model", "noise_nv", max, 2), cell(typical, "idd_ma", digits=3)]
    return row, failures


def main(argv):
    if argv:
        raise SystemExit("usage: python3 corners/balance.py")
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    # One thread a balance. Each large-signal run spreads its levels over two workers.
    os.environ.setdefault("LARGE_SIGNAL_WORKERS", "2")
    with concurrent.futures.ThreadPoolExecutor(len(BALANCES)) as pool:
        results = list(pool.map(lambda balance: sweep(*balance), BALANCES))
    rows = [row for row, _ in results]
    failures = [line for _, lines in results for line in lines]

    header = ["n", "gm3 (mS)", "RL length (um)", "abs(Z_d) (ohm)", "k", "CG, ss 85 C 1.62 V (dB)",
              "P1dB, worst (mV)", "IIP3, worst (dBm)", "noise, ss (nV/rtHz)", "idd, tt (mA)"]
    table = "\n".join(["   * - " + "\n     - ".join(header)] + ["   * - " + "\n     - ".join(row) for row in rows])
    points = ", ".join(f"{bench} at {corner}, {temp} C, {vdd} V" for bench, corner, temp, vdd in RUNS)
    failed = ("Runs that failed:\n\n" + "\n".join(f"- {line}" for line in failures) + "\n") if failures else \
        "Every run ended normally.\n"
    (ROOT / "doc/balance.rst").write_text(
        f".. {'-' * 76}\n.. balance.rst      transconductor and load balance sweep\n.. {'-' * 76}\n"
        f".. Generated by corners/balance.py; do not edit.\n\n"
        "==================================\nKobolt transconductor balance sweep\n==================================\n\n"
        f"These runs were made by ``make balance`` on commit {commit}, {stamp}, on the schematics. Each balance "
        "divides the M3, M3c and M4 fingers by n and sets RL and CL as listed. The runs are "
        f"{points}. P1dB and IIP3 are the lower of the two large-signal points, the noise the higher of the two "
        "model points, and gm3, k and idd are read at tt.\n\n"
        ".. list-table::\n   :header-rows: 1\n\n" + table + "\n\n" + failed)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
