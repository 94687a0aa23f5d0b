# ----------------------------------------------------------------------------
# noise_transient.py      seeded transient noise check of the model
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

from kobolt import measure, model
from kobolt.model_bench import (GRID_MARGIN, GRID_STEP, PHASES, _ac, _load, _noise, _pair, _transconductor,
                                _transistors, devices)
from kobolt.ngspice import SimulationError
from kobolt.rig import (IF_FREQUENCY, LO_FREQUENCY, RF_FREQUENCY, RF_SOURCE, SOURCES, TOP_LEVEL, Rig, deck,
                        environment, report)

# transient
STEP   = 20e-12
SETTLE = 1.0e-6
STOP   = 25.0e-6              # record of 24 us, a whole number of IF and RF periods
SEEDS  = {"m3": 2601, "rs": 2602, "rl_p": 2603, "rl_n": 2604}
NODES  = {"m3": "d", "rs": "cs", "rl_p": "ifp", "rl_n": "ifn"}
NOISE_FILE = "noise.txt"
BOLTZMANN  = 1.380649e-23

# comparison
BANDS = {"low": (60e3, 1e6), "high": (1e6, 9.5e6)}      # the high band stops clear of the 10 MHz tone
MODEL_FREQUENCIES = tuple(1e5 * 10 ** (k / 2) for k in range(5))
GATE = "xgm.g3"

# the bench wires the top cell as vdd 0 ibias rf lop lon trim4..0 ifp ifn vrep vg
BENCH_NODES = "vdd 0 ibias rf lop lon trim4 trim3 trim2 trim1 trim0 ifp ifn vrep vg".split()


class NoiseError(ValueError):
    pass


# ----------------------------------------------------------------------------
# netlists
# ----------------------------------------------------------------------------

def flattened_top(text):
    """The body of the kobolt subcircuit with its ports renamed to the bench's nodes.

    The blocks then sit at the top level, so that d and cs can take a source.
    """
    match = re.search(r"^\.subckt\s+kobolt\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise NoiseError("the top level holds no kobolt subcircuit")
    ports = match.group(1).split()
    if len(ports) != len(BENCH_NODES):
        raise NoiseError(f"the kobolt subcircuit has {len(ports)} ports, the bench wires {len(BENCH_NODES)}")
    rename = dict(zip(ports, BENCH_NODES))
    lines = []
    for line in _joined(match.group(2)):
        words = line.split()
        lines.append(" ".join([words[0]] + [rename.get(word, word) for word in words[1:]]))
    if not lines:
        raise NoiseError("the kobolt subcircuit is empty")
    return "\n".join(lines)


def noise_devices(text):
    """Instance paths of M3's fingers, Rs and each RL in a cell netlist, as .noise names them.

    Devices are found by their nodes, because the extraction numbers them.
    """
    found = {"m3": [], "rs": [], "rl_p": [], "rl_n": []}
    for cell, instance in (("kobolt_gm", "xgm"), ("kobolt_load", "xload")):
        body = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
        if not body:
            raise NoiseError(f"the netlist holds no {cell}")
        for line in _joined(body.group(1)):
            words = line.lower().split()
            model_name = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), "")
            if "nfet" in model_name and words[2] == "g3" and {words[1], words[3]} == {"x3", "vss"}:
                found["m3"].append(f"{instance}.{words[0]}.")
            elif "res_high_po" in model_name:
                ends = {words[1], words[2]}
                for name, node in (("rs", "cs"), ("rl_p", "ifp"), ("rl_n", "ifn")):
                    if ends == {node, "vss"}:
                        found[name].append(f"{instance}.{words[0]}.")
    if missing := [name for name, paths in found.items() if not paths]:
        raise NoiseError(f"the netlist holds no {', '.join(missing)}")
    return found


def _joined(text):
    lines = []
    for line in text.split("\n"):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line for line in lines if not line.startswith(".")]


def pick(totals, paths):
    """Sum in power of the .noise totals whose instance path starts with one of paths."""
    chosen = [values for name, values in totals.items() if name.split(".", 1)[-1].startswith(tuple(paths))]
    if not chosen:
        raise SimulationError(f"the noise run holds no device under {paths[0]}")
    return np.sum(np.square(chosen), axis=0)


# ----------------------------------------------------------------------------
# seeded sequences and their spectrum
# ----------------------------------------------------------------------------

def white_sequence(density, seed, points, step):
    """Samples whose linear interpolation has the one-sided density given, A^2/Hz."""
    if not (density >= 0 and math.isfinite(density)) or not step > 0 or points < 2:
        raise NoiseError(f"no white sequence for density {density!r}, {points} points of {step!r} s")
    return np.random.default_rng(seed).standard_normal(points) * math.sqrt(density / (2 * step))


def spectrum(time, values, start, stop, step):
    """One-sided density of values over [start, stop], V^2/Hz, Hann window on a uniform grid."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise NoiseError("the noise record needs equal rows of time and values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) <= 0):
        raise NoiseError("the noise record holds NaN or infinity, or its time does not rise")
    if not (step > 0 and time[0] <= start < stop <= time[-1] * (1 + 1e-12)):
        raise NoiseError(f"the window {start:g} to {stop:g} s is not inside the run")
    grid = start + step * np.arange(int(round((stop - start) / step)))
    samples = np.interp(grid, time, values)
    samples = samples - np.polyval(np.polyfit(grid - start, samples, 1), grid - start)
    window = np.hanning(samples.size)
    density = 2 * step * np.abs(np.fft.rfft(samples * window)) ** 2 / np.sum(window ** 2)
    return np.fft.rfftfreq(samples.size, step), density


def band(frequency, density, low, high):
    """Mean density over [low, high) and the number of bins in it."""
    inside = (frequency >= low) & (frequency < high)
    if np.count_nonzero(inside) < 4:
        raise NoiseError(f"{low:g} to {high:g} Hz holds {np.count_nonzero(inside)} bins; run longer")
    return float(np.mean(density[inside])), int(np.count_nonzero(inside))


# ----------------------------------------------------------------------------
# model estimate for the same sources
# ----------------------------------------------------------------------------

def _mixer(rig, setting, run):
    """The model bench's network from the AC runs of the blocks, at the trimmed code."""
    rig.load(deck("model_blocks", setting), "model_blocks")
    rig.condition(setting["temp"], setting["vdd"], run["code"])
    for source, level in (("vd", run["d"]), ("vrepq", run["vrep"]), ("vrepf", run["vrep"])):
        rig.simulator.command(f"alter {source} dc={level:.6g}")
    gm = _transconductor(rig)
    low = min(b - abs(a) for a, b in zip(run["lo"], run["bias"])) - GRID_MARGIN
    high = max(b + abs(a) for a, b in zip(run["lo"], run["bias"])) + GRID_MARGIN
    switches, c_cs, c_if_pair = _pair(rig, np.arange(low, high + GRID_STEP / 2, GRID_STEP))
    load = _load(rig)
    return model.Mixer(gm3=complex(gm["gm3"]), g_d=float(gm["g_d"]), c_d=float(gm["c_d"]), c_c=float(gm["c_c"]),
                       c_p=float(gm["c_p_gm"] + c_cs), r_s=float(gm["r_s"]), r_l=load["r_l"],
                       c_if=float(load["c_l"] + c_if_pair), switches=switches, bias=tuple(run["bias"]),
                       lo=tuple(complex(a) for a in run["lo"]), f_lo=LO_FREQUENCY)


def _frozen_parts(rig, lo, paths):
    """Phase-averaged output density of Rs and each RL, V^2/Hz at MODEL_FREQUENCIES."""
    total = {name: np.zeros(len(MODEL_FREQUENCIES)) for name in ("rs", "rl_p", "rl_n")}
    for step in range(PHASES):
        turn = np.exp(2j * np.pi * step / PHASES)
        rig.simulator.command(f"alter vlevelp dc={np.real(lo[0] * turn):.6g}")
        rig.simulator.command(f"alter vleveln dc={np.real(lo[1] * turn):.6g}")
        totals = devices(_noise(rig, "v(ifp,ifn)", "vrf", MODEL_FREQUENCIES))
        for name in total:
            total[name] += pick(totals, paths[name])
    rig.simulator.command("alter vlevelp dc=0")
    rig.simulator.command("alter vleveln dc=0")
    return {name: values / PHASES for name, values in total.items()}


def _m3_gate_density(rig, paths):
    """M3's own noise near f_LO referred to its gate, V^2/Hz, as the model bench refers the transconductor."""
    at_d = float(pick(devices(_noise(rig, "v(d)", "vrf", (RF_FREQUENCY,))), paths["m3"])[0])
    gain = _ac(rig, "vrf", ["d", "xgm.g3"])
    return at_d / abs(gain["d"] / gain["xgm.g3"]) ** 2


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------

def noise_transient(setting):
    rig = Rig(deck("model", setting, top_level=True, rf=RF_SOURCE), setting["folder"])
    run = _transistors(rig, setting)
    mixer = _mixer(rig, setting, run)
    paths = noise_devices(Path(setting["netlist"]).read_text())

    # model estimate of the four sources
    rig.load(deck("model_noise", setting), "model_noise")
    rig.condition(setting["temp"], setting["vdd"], run["code"])
    frozen = _frozen_parts(rig, run["lo"], paths)
    m3_gate = _m3_gate_density(rig, paths)
    n = model.converged(mixer, IF_FREQUENCY).n
    estimate = []
    for k, frequency in enumerate(MODEL_FREQUENCIES):
        result = model.transfer(mixer, frequency, n)
        parts = model.output_noise(result, sum(part[k] for part in frozen.values()), m3_gate, (0.0, 0.0))
        estimate.append((parts["total"], result.cg))

    # seeded currents
    kelvin = setting["temp"] + 273.15
    densities = {"m3": abs(mixer.gm3) ** 2 * m3_gate, "rs": 4 * BOLTZMANN * kelvin / mixer.r_s,
                 "rl_p": 4 * BOLTZMANN * kelvin / mixer.r_l, "rl_n": 4 * BOLTZMANN * kelvin / mixer.r_l}
    points = int(round(STOP / STEP)) + 2
    columns = [STEP * np.arange(points)] + [white_sequence(densities[name], SEEDS[name], points, STEP)
                                            for name in NODES]
    folder = rig.folder
    np.savetxt(folder / NOISE_FILE, np.column_stack(columns), fmt="%.6e")

    # transient of the whole mixer with the RF tone
    top = flattened_top(TOP_LEVEL.read_text())
    rig.load(deck("noise_transient", setting, rf=RF_SOURCE, sources=SOURCES + "\n" + top), "noise_transient")
    rig.condition(setting["temp"], setting["vdd"], run["code"])
    time, data = rig.tran(["ifp", "ifn", GATE], f"{STOP:g}", f"{STEP:g}")
    output = data["ifp"] - data["ifn"]
    tone = measure.tone(time, output, IF_FREQUENCY, SETTLE, STOP)
    gain = abs(tone) / abs(measure.tone(time, data[GATE], RF_FREQUENCY, SETTLE, STOP))

    # The IF tone is taken out before the spectrum, so that its window leakage
    # stays out of the band below it.
    output = output - np.real(tone * np.exp(2j * np.pi * IF_FREQUENCY * time))
    frequency, density = spectrum(time, output, SETTLE, STOP, STEP)

    # results
    report("code", run["code"])
    report("record_us", (STOP - SETTLE) * 1e6)
    report("step_ps", STEP * 1e12)
    report("time_points", time.size)
    for name in NODES:
        report(f"seed_{name}", SEEDS[name])
        report(f"source_{name}_pa", math.sqrt(densities[name]) * 1e12)
    report("cg_transient_db", 20 * math.log10(gain))
    report("cg_model_db", 20 * math.log10(estimate[0][1]))
    for name, (low, high) in BANDS.items():
        mean, bins = band(frequency, density, low, high)
        inside = [k for k, f in enumerate(MODEL_FREQUENCIES) if low <= f <= high]
        model_in = [model.input_noise(*estimate[k]) for k in inside]
        transient_in = model.input_noise(mean, gain)
        report(f"{name}_bins", bins)
        report(f"{name}_transient_out_nv", math.sqrt(mean) * 1e9)
        report(f"{name}_model_out_nv", math.sqrt(np.mean([estimate[k][0] for k in inside])) * 1e9)
        report(f"{name}_transient_nv", transient_in * 1e9)
        report(f"{name}_model_least_nv", min(model_in) * 1e9)
        report(f"{name}_model_most_nv", max(model_in) * 1e9)
        report(f"{name}_uncertainty_db", 10 * math.log10(1 + 1 / math.sqrt(bins / 1.5)))
    for name, values in frozen.items():
        report(f"model_{name}_100k_nv", model.input_noise(values[0], estimate[0][1]) * 1e9)
    result = model.transfer(mixer, MODEL_FREQUENCIES[0], n)
    folded = model.output_noise(result, 0.0, m3_gate, (0.0, 0.0))["total"]
    report("model_m3_100k_nv", model.input_noise(folded, result.cg) * 1e9)
    report("alpha", result.alpha)


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m kobolt.noise_transient")
    noise_transient(environment())


if __name__ == "__main__":
    main(sys.argv[1:])
