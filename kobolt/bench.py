# ----------------------------------------------------------------------------
# bench.py      gain, trim and stability benches, trimmed first
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from kobolt import measure, tester
from kobolt.ngspice import SimulationError, Simulator

# bench sources
LO_FREQUENCY = 1e9
RF_FREQUENCY = 1.01e9
IF_FREQUENCY = 10e6
LO_SOURCE = 0.5284        # open-circuit LO of each 50 ohm source, 0.500 V at the extracted gate at tt
RF_SOURCE = 1.06e-3       # open-circuit RF, about 1 mV at the M3 gate
IBIAS = 50e-6
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
UNTRIMMED_CODE = 16
DRAIN_VOLTS = 0.01

# gain transient, one IF period after 100 ns of settling
GAIN_STOP, GAIN_STEP = 200e-9, 10e-12
GAIN_WINDOW = (100e-9, 200e-9)

# loop probes
CODE_SPREAD = 8           # codes either side of the trimmed one, the mismatch spread at one corner
VG_OPERATING = 0.1        # lowest V_G at which the bias amplifier is not railed
AC_POINTS, AC_START, AC_STOP = 50, 1e3, 10e9

# top-level probes
GATE = "xdut.xgm.g3"
LO_GATE = "xdut.gp"
COUPLING = "@c.xdut.xgm.xcc.c1[i]"
M3 = "@m.xdut.xgm.xm3.msky130_fd_pr__nfet_01v8"

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "cells/kobolt.sp"

# Filled in below the title line of each bench deck, after the models and cells.
SOURCES = """
vsup vdd 0 dc {vdd}
ib vdd ibias dc %(ibias)g
vlop lop_s 0 dc 0 sin(0 %(lo)g %(flo)g)
rlop lop_s lop 50
vlon lon_s 0 dc 0 sin(0 -%(lo)g %(flo)g)
rlon lon_s lon 50
vrf rf_s 0 dc 0 sin(0 %(rf)g %(frf)g)
rrf rf_s rf 50 noisy=0
vt4 trim4 0 dc 0
vt3 trim3 0 dc 0
vt2 trim2 0 dc 0
vt1 trim1 0 dc 0
vt0 trim0 0 dc 0
"""


def deck(name, setting, top_level=False, rf=0.0):
    """benches/NAME.sp with the header, netlists and sources put below its title line."""
    title, _, body = (ROOT / "benches" / f"{name}.sp").read_text().partition("\n")
    includes = [setting["header"], setting["netlist"]] + ([TOP_LEVEL] if top_level else [])
    sources = SOURCES % dict(setting, rf=rf)
    return "\n".join([title] + [f'.include "{path}"' for path in includes] + [sources, body])


class Rig:
    """A bench circuit loaded once, so that trim and measurement share one mismatch sample."""

    def __init__(self, deck, folder, name="bench"):
        self.folder = Path(folder)
        self.simulator = Simulator(open(self.folder / "ngspice.log", "w"), start=True)
        self.loaded = False
        self.load(deck, name)

    def load(self, deck, name):
        """Replace the circuit by another deck; the session and its log stay."""
        if self.loaded:
            self.simulator.command("remcirc")
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.simulator.load(path)
        self.loaded, self.vdd = True, None

    def condition(self, temp, vdd, code):
        self.simulator.command(f"option temp={temp}")
        self.simulator.command(f"alter vsup dc={vdd}")
        self.vdd = vdd
        self.set_code(code)

    def set_code(self, code):
        for bit in range(5):
            level = self.vdd if code >> bit & 1 else 0
            self.simulator.command(f"alter vt{bit} dc={level}")

    def op(self, *nodes):
        self.simulator.command("op")
        return [self.simulator.value(node) for node in nodes]

    def trim(self):
        """The tester procedure on this die at 27 C and 1.8 V. Returns (code, trimmable)."""
        self.condition(TRIM_TEMP, TRIM_VDD, 0)
        (vrep,) = self.op("vrep")

        def read_vg(code):
            self.set_code(code)
            return self.op("vg")[0]

        try:
            return tester.choose_code(vrep, read_vg), True
        except tester.Untrimmable as miss:
            return miss.nearest, False

    def tran(self, saved, stop, step):
        # A save list outlives its analysis, so it is cleared for the operating points after.
        self.simulator.command("delete all")
        self.simulator.command("save " + " ".join(saved))
        try:
            self.simulator.command(f"tran {step} {stop} 0 {step}")
            time = self.simulator.vector("time")
            return time, {name: self.simulator.vector(name) for name in saved}
        finally:
            self.simulator.command("delete all")


def _environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    if missing := [name for name in needed if not os.environ.get(name)]:
        raise SystemExit(f"bench: {', '.join(missing)} not set; run it through signoff")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
            "folder": os.environ["SIGNOFF_DIR"], "ibias": IBIAS, "lo": LO_SOURCE, "flo": LO_FREQUENCY,
            "frf": RF_FREQUENCY, "sample": bool(os.environ.get("SIGNOFF_SEED"))}


def _print(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# duty cycle
# ----------------------------------------------------------------------------

def _duty_cycle(rig):
    """eta at the present condition and code, and the gate amplitude."""
    runs = []
    for volts in (DRAIN_VOLTS, 0.0):
        rig.simulator.command(f"alter vdp dc={volts}")
        rig.simulator.command(f"alter vdn dc={volts}")
        time, data = rig.tran(["vcs#branch", "gp"], "8n", "2p")
        runs.append((time, data))
    (time_on, on), (time_off, off) = runs
    eta, _, _ = measure.duty_cycle((time_on, on["vcs#branch"]), (time_off, off["vcs#branch"]),
                                   LO_FREQUENCY, start=4e-9, periods=4)
    amplitude = abs(measure.tone(time_off, off["gp"], LO_FREQUENCY, 4e-9, 8e-9))
    return eta, amplitude


def trim_bench(setting):
    rig = Rig(deck("trim", setting), setting["folder"])
    code, trimmable = rig.trim()

    rig.condition(setting["temp"], setting["vdd"], code)
    vrep, vg, tap = rig.op("vrep", "vg", "xvgbias.tap")
    eta, amplitude = _duty_cycle(rig)

    ok = trimmable and 0.27 <= eta <= 0.33
    threshold = vg + amplitude * math.cos(math.pi * eta)
    _print("eta", eta)

    # A mismatch sample serves the yield row alone, and the spread before trim
    # is a corner figure, so a sample skips the untrimmed run. It costs as much
    # as the trimmed one, about 40% of the bench.
    if not setting["sample"]:
        rig.set_code(UNTRIMMED_CODE)
        eta_untrimmed, _ = _duty_cycle(rig)
        _print("eta_untrimmed", eta_untrimmed)
    _print("eta_ok", int(ok))
    _print("code", code)
    _print("trimmable", int(trimmable))
    _print("vt_minus_vrep_mv", (threshold - vrep) * 1e3)
    _print("vrep_minus_vg_mv", (vrep - vg) * 1e3)
    _print("tap_minus_vrep_mv", (tap - vrep) * 1e3)
    _print("lo_gate_v", amplitude)


# ----------------------------------------------------------------------------
# conversion gain
# ----------------------------------------------------------------------------

def _schematic_probes(rig):
    """gm3 and I(M3) where kobolt_gm is simulated as its schematic, else None.

    An extracted kobolt_gm has other device names, so the probes are read only
    from the schematic; the cell's own row deck reports the mirror ratio there.
    """
    rig.op()
    try:
        return [rig.simulator.value(M3 + "[gm]"), rig.simulator.value(M3 + "[id]")]
    except SimulationError:
        return None


def gain_transient(rig, extra):
    """The gain transient: its time, the saved vectors, |v_IF / v_gate| and the gate tone."""
    time, data = rig.tran(["ifp", "ifn", GATE] + extra, f"{GAIN_STOP:g}", f"{GAIN_STEP:g}")
    start, stop = GAIN_WINDOW
    output = measure.tone(time, data["ifp"] - data["ifn"], IF_FREQUENCY, start, stop)
    gate = measure.tone(time, data[GATE], RF_FREQUENCY, start, stop)
    return time, data, abs(output) / abs(gate), gate


def gain_bench(setting):
    rig = Rig(deck("gain", setting, top_level=True, rf=RF_SOURCE), setting["folder"])
    code, trimmable = rig.trim()

    rig.condition(setting["temp"], setting["vdd"], code)
    probes = _schematic_probes(rig)
    time, data, gain, gate = gain_transient(rig, [LO_GATE, "vsup#branch"] + ([COUPLING] if probes else []))
    start, stop = GAIN_WINDOW
    lo_gate = measure.tone(time, data[LO_GATE], LO_FREQUENCY, start, stop)
    idd = -measure.average(time, data["vsup#branch"], start, stop)

    _print("cg_db", 20 * math.log10(gain))
    _print("idd_ma", idd * 1e3)
    _print("code", code)
    _print("trimmable", int(trimmable))
    _print("rf_gate_mv", abs(gate) * 1e3)
    _print("lo_gate_v", abs(lo_gate))
    if probes:
        gm3, id3 = probes
        coupling = measure.tone(time, data[COUPLING], RF_FREQUENCY, start, stop)
        _print("k", abs(coupling) / (gm3 * abs(gate)))
        _print("m3_ratio", id3 / (32 * IBIAS))
        _print("gm3_ms", gm3 * 1e3)


# ----------------------------------------------------------------------------
# stability
# ----------------------------------------------------------------------------

def _loop(rig, voltage_probe, current_probe, drive, back):
    """Phase margin and unity-gain frequency of the loop broken by one probe pair."""
    sweep = f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}"
    rig.simulator.command(f"alter {voltage_probe} acmag=1")
    rig.simulator.command(sweep)
    frequency = rig.simulator.vector("frequency").real
    v_drive, v_back = rig.simulator.vector(drive), rig.simulator.vector(back)
    rig.simulator.command(f"alter {voltage_probe} acmag=0")
    rig.simulator.command(f"alter {current_probe} acmag=1")
    rig.simulator.command(sweep)
    i_probe = rig.simulator.vector(f"{voltage_probe}#branch")
    rig.simulator.command(f"alter {current_probe} acmag=0")
    rig.simulator.command("destroy all")
    return measure.phase_margin(frequency, measure.loop_gain(v_drive, v_back, i_probe))


def stability_bench(setting):
    rig = Rig(deck("stability", setting), setting["folder"])
    code, trimmable = rig.trim()
    rig.condition(setting["temp"], setting["vdd"], code)

    load_margin, load_crossing = _loop(rig, "vpm", "ipm", "f4", "g4")
    _print("m4_pm_deg", load_margin)
    _print("m4_ugf_mhz", load_crossing / 1e6)

    # The bias loop is broken at the trimmed code and at the codes that the
    # mismatch spread of one corner reaches. A code that asks the amplifier
    # for a V_G near ground is a railed loop, not the operating one.
    readings = []
    for step in range(code - CODE_SPREAD, code + CODE_SPREAD + 1):
        if not 0 <= step < tester.CODES:
            continue
        rig.set_code(step)
        (vg,) = rig.op("vg")
        _print(f"vg_code{step:02d}", vg)
        if vg < VG_OPERATING:
            readings.append((step, vg, None, None))
            continue
        margin, crossing = _loop(rig, "vpb", "ipb", "vga", "vg")
        _print(f"bias_pm_deg_code{step:02d}", margin)
        readings.append((step, vg, margin, crossing))

    margin, crossing, worst = measure.lowest_margin(readings, VG_OPERATING)
    _print("bias_pm_deg", margin)
    _print("bias_ugf_mhz", crossing / 1e6)
    _print("bias_worst_code", worst)
    _print("code", code)
    _print("trimmable", int(trimmable))
    _print("pm_deg", min(margin, load_margin))


def _model_bench(setting):
    from kobolt.model_bench import model_bench
    model_bench(setting)


BENCHES = {"gain": gain_bench, "trim": trim_bench, "stability": stability_bench, "model": _model_bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m kobolt.bench {'|'.join(BENCHES)}")
    BENCHES[argv[0]](_environment())


if __name__ == "__main__":
    main(sys.argv[1:])
