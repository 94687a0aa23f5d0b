# ----------------------------------------------------------------------------
# datasheet.py      datasheet plots and tables from the runs
# ----------------------------------------------------------------------------
# Reads the last `signoff run signoff/kobolt.toml` (build/signoff/kobolt/spec)
# and the typical model run of `make datasheet` (build/datasheet/spec), sweeps
# the model, and writes the PNGs and the tables in doc/tables. Both outputs
# are committed as generated. With --model it writes only the model's plots
# and tables, which need no sign-off run.

import csv
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kobolt import model  # noqa: E402

SIGNOFF = ROOT / "build/signoff/kobolt/spec"
TYPICAL = ROOT / "build/datasheet/spec/model"
DOC = ROOT / "doc"
TABLES = DOC / "tables"
IF_SWEEP = np.logspace(3, 8, 21)
ETA_SWEEP = np.linspace(0.15, 0.5, 15)
CORNERS = ("tt", "ss", "ff")


class DatasheetError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

def read_values(folder=SIGNOFF):
    path = folder / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run signoff run signoff/kobolt.toml first")
    table = {}
    for row in csv.DictReader(path.open()):
        try:
            table.setdefault(row["row"], []).append((row["where"], float(row["value"])))
        except ValueError:
            raise DatasheetError(f"{path}: row {row['row']} at {row['where']} holds no number") from None
    return table


def read_samples(folder=SIGNOFF):
    """Code and eta of every mismatch sample of the trim bench, by corner."""
    samples = {}
    for log in sorted((folder / "trim").glob("*_sample_*/command.log")):
        text = log.read_text()
        figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
        if "code" not in figures or "eta" not in figures:
            raise DatasheetError(f"{log} holds no code or eta")
        samples.setdefault(log.parent.name.split("_")[0], []).append((int(float(figures["code"])), float(figures["eta"])))
    if not samples:
        raise DatasheetError(f"{folder}/trim holds no mismatch samples")
    return samples


def read_typical(folder=TYPICAL):
    records = sorted(folder.glob("tt_temp_27*_vdd_1.8/model.json"))
    if len(records) != 1:
        raise DatasheetError(f"{folder} holds no typical model run; run make datasheet")
    record = json.loads(records[0].read_text())
    return record, model.from_record(record["mixer"])


def where(text):
    """(corner, temp, vdd) from a where column such as 'ss temp=85 vdd=1.62'."""
    match = re.match(r"(\w+)(?: temp=(\S+))?(?: vdd=(\S+?))?(?:,|$)", text)
    if not match:
        raise DatasheetError(f"cannot read the place '{text}'")
    corner, temp, vdd = match.groups()
    return corner, float(temp) if temp else None, float(vdd) if vdd else None


# ----------------------------------------------------------------------------
# model sweeps
# ----------------------------------------------------------------------------

def at_eta(mixer, v_t, eta):
    amplitude = float(np.mean(np.abs(mixer.lo)))
    return model.biased(mixer, model.gate_for(eta, v_t, amplitude) - float(np.mean(mixer.bias)))


def noise_curve(record, mixer, n, case):
    figures = model.noise_figures(mixer, n, record["frequencies"], record["frozen"][case], record["gm_density"],
                                  record["flicker"])
    return np.array(record["frequencies"]), np.array([figure["total"] for figure in figures])


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------

def plot_gain_noise(record, mixer):
    cases = {"trimmed": mixer, "eta50": at_eta(mixer, record["v_t"], 0.5)}
    labels = {"trimmed": "trimmed bias", "eta50": "eta = 0.5"}
    figure, (gain, noise) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True, constrained_layout=True)
    typical = {}
    for name, case in cases.items():
        n = model.converged(case, 10e6).n
        gain.semilogx(IF_SWEEP, [model.transfer(case, f, n).cg_db for f in IF_SWEEP], label=labels[name])
        frequency, density = noise_curve(record, case, n, name)
        noise.loglog(frequency, density * 1e9, "o-", label=labels[name])
        typical[name] = {"cg_10k": model.transfer(case, 1e4, n).cg_db, "cg_100k": model.transfer(case, 1e5, n).cg_db,
                         "noise_10k": density[list(frequency).index(1e4)] * 1e9,
                         "noise_100k": density[list(frequency).index(1e5)] * 1e9}
    gain.set_ylabel("conversion gain, dB")
    noise.set_ylabel("input noise (estimate), nV/rtHz")
    noise.axhline(8, color="red", linewidth=0.8)
    noise.set_xlabel("IF frequency, Hz (LO 1 GHz)")
    for axis in (gain, noise):
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=8)
    figure.suptitle("kobolt model, tt 27 C 1.8 V, extracted core", fontsize=10)
    figure.savefig(DOC / "kobolt_gain_noise.png", dpi=80)
    return typical


def plot_alpha_beta(record, mixer):
    rows = []
    for eta in ETA_SWEEP:
        case = at_eta(mixer, record["v_t"], eta)
        bare = model.memoryless(case)
        full = model.transfer(case, 1e5, model.converged(case, 10e6).n)
        plain = model.transfer(bare, 1e5, model.converged(bare, 10e6).n)
        rows.append((eta, full.alpha, abs(full.beta), plain.alpha, abs(plain.beta)))
    rows = np.array(rows)
    figure, (alpha, beta) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True, constrained_layout=True)
    alpha.plot(rows[:, 0], rows[:, 1], "o-", label="as extracted")
    alpha.plot(rows[:, 0], rows[:, 3], "s--", label="memoryless, no capacitance at cs")
    beta.plot(rows[:, 0], rows[:, 2] * 1e6, "o-", label="as extracted")
    beta.plot(rows[:, 0], rows[:, 4] * 1e6, "s--", label="memoryless, no capacitance at cs")
    alpha.set_ylabel("alpha / gm3^2")
    beta.set_ylabel("|beta|, uS")
    beta.set_xlabel("duty cycle eta")
    for axis in (alpha, beta):
        axis.axvline(0.30, color="grey", linewidth=0.8)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle("kobolt model at 100 kHz IF, tt 27 C 1.8 V, extracted core", fontsize=10)
    figure.savefig(DOC / "kobolt_alpha_beta.png", dpi=80)
    return rows


def plot_corners(values):
    figure, axes = plt.subplots(2, 1, figsize=(8, 6), constrained_layout=True)
    for axis, (row, limits, label) in zip(axes, (("cg", [12], "conversion gain, dB"),
                                                 ("noise", [8], "input noise (model estimate), nV/rtHz"))):
        points = values[row]
        names = [place.replace(" temp=", "\n").replace(" vdd=", "/") for place, _ in points]
        axis.plot(range(len(points)), [value for _, value in points], "o")
        for limit in limits:
            axis.axhline(limit, color="red", linewidth=0.8)
        axis.set_xticks(range(len(points)), names, fontsize=6)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("corner, temperature C / supply V")
    figure.suptitle("kobolt, extracted core, sign-off run over corners", fontsize=10)
    figure.savefig(DOC / "kobolt_corners.png", dpi=80)


def plot_eta_temperature(values):
    figure, axis = plt.subplots(figsize=(6, 4), constrained_layout=True)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        for vdd, style in ((1.62, "o-"), (1.98, "s--")):
            points = sorted((t, v) for w, v in values["eta_trimmed"] for c, t, d in [where(w)]
                            if c == corner and d == vdd)
            if not points:
                raise DatasheetError(f"the sign-off run holds no trimmed eta at {corner}, {vdd} V")
            axis.plot(*zip(*points), style, color=colour, label=f"{corner} {vdd} V")
    for limit in (0.27, 0.33):
        axis.axhline(limit, color="red", linewidth=0.8)
    axis.set_xlabel("temperature, C")
    axis.set_ylabel("trimmed eta")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    figure.suptitle("kobolt trimmed duty cycle, trim at 27 C 1.8 V, extracted pair", fontsize=10)
    figure.savefig(DOC / "kobolt_eta_temperature.png", dpi=80)


# ----------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def signoff_tables(values, samples):
    limits = {"function_tt": (12, None), "cg": (12, None), "eta_trimmed": (0.27, 0.33), "eta_untrimmed": (0.27, 0.33),
              "eta_yield": (0.95, None), "noise": (None, 8), "model_cg": (None, 1.0), "idd": (None, 2.2),
              "stability": (45, None), "startup": (None, 10)}
    rows = []
    for name, (low, high) in limits.items():
        if name not in values:
            raise DatasheetError(f"the sign-off run holds no row {name}")
        for corner in CORNERS:
            found = [v for w, v in values[name] if where(w)[0] == corner]
            if not found:
                continue
            least, most = min(found), max(found)
            margin = min(([least - low] if low is not None else []) + ([high - most] if high is not None else []))
            rows.append((name, corner, len(found), f"{least:.4g}", f"{most:.4g}",
                         f"{low:g}" if low is not None else "", f"{high:g}" if high is not None else "", f"{margin:.3g}"))
    written = {"rows": table(("row", "corner", "points", "least", "greatest", "min", "max", "margin"), rows)}

    sample_rows = []
    for corner in CORNERS:
        codes = [code for code, _ in samples[corner]]
        etas = [eta for _, eta in samples[corner]]
        sample_rows.append((corner, len(codes), f"{min(codes)} to {max(codes)}", f"{min(etas):.4f}", f"{max(etas):.4f}",
                            sum(0.27 <= eta <= 0.33 for eta in etas)))
    written["samples"] = table(("corner", "samples", "codes", "least eta", "greatest eta", "inside 0.27 to 0.33"),
                               sample_rows)
    return written


def model_tables(typical, sweep, record):
    written = {}
    model_rows = [(label, f"{typical[name]['cg_10k']:.2f}", f"{typical[name]['cg_100k']:.2f}",
                   f"{typical[name]['noise_10k']:.2f}", f"{typical[name]['noise_100k']:.2f}")
                  for name, label in (("trimmed", "trimmed bias"), ("eta50", "eta = 0.5"))]
    written["model"] = table(("bias", "CG 10 kHz, dB", "CG 100 kHz, dB", "noise 10 kHz, nV/rtHz",
                              "noise 100 kHz, nV/rtHz"), model_rows)

    sweep_rows = [(f"{eta:.3f}", f"{alpha:.4f}", f"{beta * 1e6:.2f}", f"{alpha0:.4f}", f"{beta0 * 1e6:.2f}")
                  for eta, alpha, beta, alpha0, beta0 in sweep[::2]]
    written["sweep"] = table(("eta", "alpha", "beta, uS", "alpha, memoryless", "beta, memoryless, uS"), sweep_rows)
    mixer = record["mixer"]
    element_rows = [("gm3", f"{math.hypot(*mixer['gm3']) * 1e3:.2f} mS"), ("g_d", f"{mixer['g_d'] * 1e3:.3f} mS"),
                    ("C_d", f"{mixer['c_d'] * 1e15:.0f} fF"), ("Cc", f"{mixer['c_c'] * 1e12:.3f} pF"),
                    ("C_p", f"{mixer['c_p'] * 1e15:.1f} fF"), ("Rs", f"{mixer['r_s'] / 1e3:.2f} kohm"),
                    ("RL", f"{mixer['r_l'] / 1e3:.3f} kohm"), ("C_IF", f"{mixer['c_if'] * 1e12:.3f} pF"),
                    ("V_G", f"{np.mean(mixer['bias']):.4f} V"), ("A_LO", f"{math.hypot(*mixer['lo'][0]):.4f} V"),
                    ("V_T", f"{record['v_t']:.4f} V"), ("harmonics N", f"{record['harmonics']}")]
    written["elements"] = table(("element", "value"), element_rows)
    return written


def write_tables(written):
    TABLES.mkdir(exist_ok=True)
    for name, text in written.items():
        (TABLES / f"{name}.rst").write_text(f".. Generated by doc/datasheet.py. Do not edit.\n\n{text}\n")


def main(argv):
    if argv not in ([], ["--model"]):
        raise DatasheetError("usage: python3 doc/datasheet.py [--model]")
    signoff = not argv
    if signoff:
        values, samples = read_values(), read_samples()
    record, mixer = read_typical()
    typical = plot_gain_noise(record, mixer)
    sweep = plot_alpha_beta(record, mixer)
    written = model_tables(typical, sweep, record)
    if signoff:
        plot_eta_temperature(values)
        plot_corners(values)
        written.update(signoff_tables(values, samples))
    write_tables(written)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DatasheetError, model.ModelError) as error:
        sys.exit(f"datasheet: {error}")
