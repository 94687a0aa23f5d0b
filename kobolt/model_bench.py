# ----------------------------------------------------------------------------
# model_bench.py      LPTV model against the transistors, and its noise
# ----------------------------------------------------------------------------

import json
import math
import os
import sys
import time

import numpy as np

from kobolt import measure, model
from kobolt.ngspice import SimulationError
from kobolt.rig import (GAIN_WINDOW, IF_FREQUENCY, LO_FREQUENCY, RF_FREQUENCY, RF_SOURCE, Rig, deck, environment,
                        gain_transient, report)

# model runs
AC_FREQUENCY = RF_FREQUENCY
NOISE_FREQUENCIES = (10e3, 100e3)
DATASHEET_FREQUENCIES = tuple(10 ** (3 + k / 2) for k in range(11))
DATASHEET_ETA = (0.5,)
PHASES = 16
GRID_STEP = 0.025         # gate voltage step of the switch tables, V
GRID_MARGIN = 0.06        # table beyond the LO swing at each end, V
CONDUCTANCE_FLOOR = 1e-15 # AC readings of an off switch sit at the solver's noise

# devices whose noise is folded with alpha rather than read from the frozen runs
TRANSCONDUCTOR = "m.xgm."
SUM_TOLERANCE = 0.01


# ----------------------------------------------------------------------------
# ngspice readings
# ----------------------------------------------------------------------------

def _ac(rig, drive, vectors, frequency=AC_FREQUENCY):
    """One AC point with unit drive on one source; the listed vectors, complex."""
    rig.simulator.command(f"alter {drive} acmag=1")
    try:
        rig.simulator.command(f"ac lin 1 {frequency:g} {frequency:g}")
        return {name: complex(rig.simulator.vector(name)[0]) for name in vectors}
    finally:
        rig.simulator.command(f"alter {drive} acmag=0")
        rig.simulator.command("destroy all")


def _noise(rig, output, source, frequencies, contributions=True):
    """Output densities of one .noise run, total and per device, in V/rtHz."""
    start, stop = min(frequencies), max(frequencies)
    if len(frequencies) == 1:
        sweep = f"lin 1 {start:g} {start:g}"
    else:
        sweep = f"dec {(len(frequencies) - 1) / math.log10(stop / start):g} {start:g} {stop:g}"
    rig.simulator.command(f"alter {source} acmag=1")
    rig.simulator.command(f"noise {output} {source} {sweep}" + (" 1" if contributions else ""))
    rig.simulator.command(f"alter {source} acmag=0")
    spectra = [line.split()[1 if line.startswith("Current") else 0] for line in rig.simulator.command("setplot")
               if "Spectral Density" in line]
    spectra = [name for name in spectra if name.startswith("noise") and name[5:].isdigit()]
    if not spectra:
        raise SimulationError("the noise run left no spectrum")
    spectrum = max(spectra, key=lambda name: int(name[5:]))
    rig.simulator.command(f"setplot {spectrum}")
    names = [line.split(":")[0].strip() for line in rig.simulator.command("display") if ":" in line]
    frequency = rig.simulator.vector("frequency").real
    if len(frequency) != len(frequencies) or not np.allclose(frequency, frequencies, rtol=1e-6):
        raise SimulationError(f"the noise run gave frequencies {frequency}, not {frequencies}")
    densities = {name: rig.simulator.vector(name).real for name in names if name.startswith(("onoise", "inoise"))}
    rig.simulator.command("destroy all")
    return densities


def devices(densities):
    """Each device's own output density from the vectors of a .noise run with contributions.

    ngspice names a device's total onoise_NAME or onoise.NAME and each of its
    parts with a further suffix, so a name that extends another one is a part.
    The totals must add up, in power, to the output spectrum.
    """
    names = sorted(name[7:] for name in densities if name[:7] in ("onoise_", "onoise.") and name != "onoise_spectrum")
    totals = {}
    for name in names:
        if not any(name.startswith(other + sep) for other in totals for sep in "._"):
            totals[name] = densities["onoise_" + name] if "onoise_" + name in densities else densities["onoise." + name]
    if not totals or "onoise_spectrum" not in densities:
        raise SimulationError("the noise run gave no device contributions")
    power = np.sum(np.square(list(totals.values())), axis=0)
    if not np.allclose(power, densities["onoise_spectrum"] ** 2, rtol=SUM_TOLERANCE, atol=0):
        raise SimulationError("the device contributions do not add up to the output noise")
    return totals


# ----------------------------------------------------------------------------
# whole mixer: trim, operating point, transistor gain
# ----------------------------------------------------------------------------

def _transistors(rig, setting):
    code, trimmable = rig.trim()
    rig.condition(setting["temp"], setting["vdd"], code)
    d, vrep, vg = rig.op("xdut.d", "vrep", "vg")

    time, data, gain, _ = gain_transient(rig, ["xdut.gp", "xdut.gn"])
    start, stop = GAIN_WINDOW
    lo = [measure.tone(time, data[node], LO_FREQUENCY, start, stop) for node in ("xdut.gp", "xdut.gn")]
    bias = [measure.average(time, data[node], start, stop) for node in ("xdut.gp", "xdut.gn")]
    return {"code": code, "trimmable": trimmable, "d": d, "vrep": vrep, "vg": vg,
            "cg": gain, "lo": lo, "bias": bias}


# ----------------------------------------------------------------------------
# blocks: transconductor, pair and load
# ----------------------------------------------------------------------------

def _transconductor(rig):
    omega = 2 * math.pi * AC_FREQUENCY
    rf = _ac(rig, "vrf", ["vd#branch", "xgm.g3"])
    gm3 = -rf["vd#branch"] / rf["xgm.g3"]
    at_d = _ac(rig, "vd", ["vd#branch", "vcs#branch"])
    at_cs = _ac(rig, "vcs", ["vcs#branch"])
    c_c = at_d["vcs#branch"].imag / omega
    y_d = -at_d["vd#branch"] - 1j * omega * c_c
    y_s = -at_cs["vcs#branch"] - 1j * omega * c_c
    return {"gm3": gm3, "g_d": y_d.real, "c_d": y_d.imag / omega, "c_c": c_c,
            "r_s": 1 / y_s.real, "c_p_gm": y_s.imag / omega}


def _pair_side(rig, gate, other, drain, grid):
    """Tables of one switch over its gate voltage, the other gate at the bottom of the grid."""
    omega = 2 * math.pi * AC_FREQUENCY
    rig.simulator.command(f"alter {other} dc={grid[0]:.6g}")
    rows = []
    for volts in grid:
        rig.simulator.command(f"alter {gate} dc={volts:.6g}")
        at_cs = _ac(rig, "vcsq", ["vcsq#branch", f"{drain}#branch", f"{gate}#branch"])
        at_drain = _ac(rig, drain, [f"{drain}#branch", f"{gate}#branch"])
        channel = at_cs[f"{drain}#branch"]
        rows.append({"g": max(channel.real, CONDUCTANCE_FLOOR),
                     "c_channel": max(channel.imag / omega, 0.0),
                     "c_source": max(at_cs[f"{gate}#branch"].imag / omega, 0.0),
                     "c_drain": max(at_drain[f"{gate}#branch"].imag / omega, 0.0),
                     "cs_total": -at_cs["vcsq#branch"].imag / omega,
                     "drain_total": -at_drain[f"{drain}#branch"].imag / omega})
    rig.simulator.command(f"alter {gate} dc=0")
    rig.simulator.command(f"alter {other} dc=0")
    return {name: np.array([row[name] for row in rows]) for name in rows[0]}


def _pair(rig, grid):
    sides = [_pair_side(rig, "vgpq", "vgnq", "vifpq", grid), _pair_side(rig, "vgnq", "vgpq", "vifnq", grid)]
    switches = tuple(model.Switch(grid, side["g"], side["c_source"], side["c_drain"], side["c_channel"])
                     for side in sides)

    # Fixed capacitance to ground: what the cs reading holds beyond both
    # switches, the other one at the bottom of the grid.
    held = [side["c_source"][0] + side["c_channel"][0] for side in sides]
    c_cs = np.mean([side["cs_total"] - side["c_source"] - side["c_channel"] - held[1 - k]
                    for k, side in enumerate(sides)])
    c_if = np.mean([side["drain_total"] - side["c_drain"] - side["c_channel"] for side in sides])
    return switches, float(c_cs), float(c_if)


def _load(rig):
    omega = 2 * math.pi * AC_FREQUENCY
    loads = [-_ac(rig, source, [f"{source}#branch"])[f"{source}#branch"] for source in ("vifpl", "vifnl")]
    return {"r_l": float(np.mean([1 / y.real for y in loads])), "c_l": float(np.mean([y.imag / omega for y in loads]))}


def _flicker(rig, crest, frequencies):
    """Gate-referred density of one conducting switch, V^2/Hz."""
    rig.simulator.command(f"alter vgpf dc={crest:.6g}")
    densities = _noise(rig, "v(ifpf)", "vgpf", frequencies, contributions=False)
    return densities["inoise_spectrum"] ** 2


# ----------------------------------------------------------------------------
# frozen LO phases
# ----------------------------------------------------------------------------

def _frozen(rig, lo, frequencies, shift=0.0):
    """Phase-averaged IF-band output density without the transconductor, V^2/Hz.

    shift moves both gates off V_G, for the model's other duty cycles.
    """
    total = np.zeros(len(frequencies))
    for step in range(PHASES):
        turn = np.exp(2j * np.pi * step / PHASES)
        rig.simulator.command(f"alter vlevelp dc={shift + np.real(lo[0] * turn):.6g}")
        rig.simulator.command(f"alter vleveln dc={shift + np.real(lo[1] * turn):.6g}")
        parts = devices(_noise(rig, "v(ifp,ifn)", "vrf", frequencies))
        total += sum(np.square(value) for name, value in parts.items() if not name.startswith(TRANSCONDUCTOR))
    rig.simulator.command("alter vlevelp dc=0")
    rig.simulator.command("alter vleveln dc=0")
    return total / PHASES


def _transconductor_noise(rig):
    """The transconductor's transistor noise near f_LO, referred to the M3 gate, V^2/Hz."""
    parts = [value for name, value in devices(_noise(rig, "v(d)", "vrf", (RF_FREQUENCY,))).items()
             if name.startswith(TRANSCONDUCTOR)]
    if not parts:
        raise SimulationError("the noise run at d gave no transconductor contributions")
    at_d = float(np.sum(np.square(parts)))
    gain = _ac(rig, "vrf", ["d", "xgm.g3"])
    return at_d / abs(gain["d"] / gain["xgm.g3"]) ** 2


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------

class Clock:
    def __init__(self):
        self.start = time.time()

    def stage(self, name):
        print(f"model: {name} done at {time.time() - self.start:.1f} s", file=sys.stderr)


def model_bench(setting):
    clock = Clock()
    datasheet = os.environ.get("KOBOLT_DATASHEET") == "1"
    frequencies = DATASHEET_FREQUENCIES if datasheet else NOISE_FREQUENCIES
    rig = Rig(deck("model", setting, top_level=True, rf=RF_SOURCE), setting["folder"])
    run = _transistors(rig, setting)
    lo, bias = run["lo"], run["bias"]
    clock.stage("trim and transistor gain")

    # block tables
    rig.load(deck("model_blocks", setting), "model_blocks")
    rig.condition(setting["temp"], setting["vdd"], run["code"])
    for source, level in (("vd", run["d"]), ("vrepq", run["vrep"]), ("vrepf", run["vrep"])):
        rig.simulator.command(f"alter {source} dc={level:.6g}")
    gm = _transconductor(rig)
    # The datasheet's duty-cycle sweeps move V_G, so its tables reach further.
    reach = max(abs(a) for a in lo) if datasheet else 0.0
    low = min(b - abs(a) for a, b in zip(lo, bias)) - GRID_MARGIN - reach / 2
    high = max(b + abs(a) for a, b in zip(lo, bias)) + GRID_MARGIN + reach
    grid = np.arange(low, high + GRID_STEP / 2, GRID_STEP)
    switches, c_cs, c_if_pair = _pair(rig, grid)
    load = _load(rig)
    crest = float(np.mean(bias)) + float(np.mean(np.abs(lo)))
    flicker = _flicker(rig, crest, frequencies)
    clock.stage("block tables")

    mixer = model.Mixer(gm3=complex(gm["gm3"]), g_d=float(gm["g_d"]), c_d=float(gm["c_d"]),
                        c_c=float(gm["c_c"]), c_p=float(gm["c_p_gm"] + c_cs), r_s=float(gm["r_s"]),
                        r_l=load["r_l"], c_if=float(load["c_l"] + c_if_pair), switches=switches,
                        bias=tuple(bias), lo=tuple(complex(a) for a in lo), f_lo=LO_FREQUENCY)
    amplitude = float(np.mean(np.abs(lo)))
    v_t = model.threshold(switches[0], float(np.mean(bias)) + amplitude)
    cases = {"trimmed": 0.0}
    if datasheet:
        for eta in DATASHEET_ETA:
            cases[f"eta{round(eta * 100):02d}"] = model.gate_for(eta, v_t, amplitude) - float(np.mean(bias))

    # frozen phases
    rig.load(deck("model_noise", setting), "model_noise")
    rig.condition(setting["temp"], setting["vdd"], run["code"])
    frozen = {name: _frozen(rig, lo, frequencies, shift) for name, shift in cases.items()}
    gm_density = _transconductor_noise(rig)
    clock.stage("frozen noise")

    # model
    gain = model.converged(mixer, IF_FREQUENCY)
    plain = model.memoryless(mixer)
    noise = model.noise_figures(mixer, gain.n, frequencies, frozen["trimmed"], gm_density, flicker)
    at_noise = model.transfer(mixer, NOISE_FREQUENCIES[-1], gain.n)
    plain_noise = model.transfer(plain, NOISE_FREQUENCIES[-1], model.converged(plain, IF_FREQUENCY).n)
    clock.stage("model")

    cg_transistors = 20 * math.log10(run["cg"])
    index = {frequency: frequencies.index(frequency) for frequency in NOISE_FREQUENCIES}
    report("noise_nv", noise[index[100e3]]["total"] * 1e9)
    report("noise_10k_nv", noise[index[10e3]]["total"] * 1e9)
    for name in ("frozen", "transconductor", "flicker"):
        report(f"noise_{name}_nv", noise[index[100e3]][name] * 1e9)
    report("cg_model_db", gain.cg_db)
    report("cg_db", cg_transistors)
    report("cg_error_db", abs(gain.cg_db - cg_transistors))
    report("alpha", at_noise.alpha)
    report("beta_ms", abs(at_noise.beta) * 1e3)
    report("alpha_memoryless", plain_noise.alpha)
    report("beta_memoryless_ms", abs(plain_noise.beta) * 1e3)
    report("eta_model", model.duty_cycle(v_t, float(np.mean(bias)), amplitude))
    report("harmonics", gain.n)
    report("code", run["code"])
    report("trimmable", int(run["trimmable"]))
    report("lo_gate_v", abs(lo[0]))
    report("lo_split_deg", math.degrees(abs(np.angle(lo[1] / lo[0]))))
    report("gm3_ms", abs(mixer.gm3) * 1e3)
    report("cp_ff", mixer.c_p * 1e15)
    report("cc_pf", mixer.c_c * 1e12)
    for name, shift in cases.items():
        if name == "trimmed":
            continue
        other = model.biased(mixer, shift)
        other_gain = model.converged(other, IF_FREQUENCY)
        figures = model.noise_figures(other, other_gain.n, frequencies, frozen[name], gm_density, flicker)
        report(f"cg_model_{name}_db", other_gain.cg_db)
        report(f"noise_{name}_nv", figures[index[100e3]]["total"] * 1e9)
        report(f"noise_10k_{name}_nv", figures[index[10e3]]["total"] * 1e9)

    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "temp": setting["temp"], "vdd": setting["vdd"],
              "mixer": model.to_record(mixer), "v_t": v_t, "harmonics": gain.n,
              "frequencies": list(frequencies), "shifts": cases,
              "frozen": {name: list(values) for name, values in frozen.items()},
              "gm_density": gm_density, "flicker": list(flicker), "cg_transistors_db": cg_transistors}
    (rig.folder / "model.json").write_text(json.dumps(record, indent=1))


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m kobolt.model_bench")
    model_bench(environment())


if __name__ == "__main__":
    main(sys.argv[1:])
