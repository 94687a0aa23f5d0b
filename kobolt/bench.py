# ----------------------------------------------------------------------------
# bench.py      gain and trim benches, each trimmed at 27 C first
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from kobolt import measure, tester
from kobolt.ngspice import Simulator

# bench sources
LO_FREQUENCY = 1e9
RF_FREQUENCY = 1.01e9
IF_FREQUENCY = 10e6
LO_SOURCE = 0.524         # open-circuit LO of each 50 ohm source, 0.5 V at the gate at tt
RF_SOURCE = 1.06e-3       # open-circuit RF, about 1 mV at the M3 gate
IBIAS = 50e-6
IF_LOAD = 0.2e-12
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
UNTRIMMED_CODE = 16
DRAIN_VOLTS = 0.01

# top-level probes
GATE = "xdut.xgm.g3"
COUPLING = "@c.xdut.xgm.xcc.c1[i]"
M3 = "@m.xdut.xgm.xm3.msky130_fd_pr__nfet_01v8"

SOURCES = """
vsup vdd 0 dc {vdd}
ib vdd ibias dc %(ibias)g
vlop lop_s 0 dc 0 sin(0 %(lo)g %(flo)g)
rlop lop_s lop 50
vlon lon_s 0 dc 0 sin(0 -%(lo)g %(flo)g)
rlon lon_s lon 50
vt4 trim4 0 dc 0
vt3 trim3 0 dc 0
vt2 trim2 0 dc 0
vt1 trim1 0 dc 0
vt0 trim0 0 dc 0
"""

GAIN_DECK = """* kobolt gain bench
.include "%(header)s"
.include "%(netlist)s"
.include "%(root)s/cells/kobolt.sp"
""" + SOURCES + """
vrf rf_s 0 dc 0 sin(0 %(rf)g %(frf)g)
rrf rf_s rf 50
xdut vdd 0 ibias rf lop lon trim4 trim3 trim2 trim1 trim0 ifp ifn vrep vg kobolt
cifp ifp 0 %(cload)g
cifn ifn 0 %(cload)g
.end
"""

# The pair's common source is held at 0 V and its drains are driven, so the
# blocks are joined here as in cells/kobolt.sp but for those three nets.
TRIM_DECK = """* kobolt trim bench
.include "%(header)s"
.include "%(netlist)s"
""" + SOURCES + """
vrf rf_s 0 dc 0
rrf rf_s rf 50
vcs cs 0 dc 0
vdp ifp 0 dc 0
vdn ifn 0 dc 0
xgm vdd 0 ibias rf d cs nbias ncas g4 g4 kobolt_gm
xpair cs gp gn ifp ifn vrep 0 kobolt_pair
xlo lop lon gp gn vg 0 kobolt_lo
xvgbias vdd 0 nbias ncas trim4 trim3 trim2 trim1 trim0 vrep vg vg kobolt_vgbias
.end
"""


class Rig:
    """A bench circuit loaded once, so that trim and measurement share one mismatch sample."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.simulator = Simulator(open(self.folder / "ngspice.log", "w"), start=True)
        path = self.folder / "bench.sp"
        path.write_text(deck)
        self.simulator.load(path)
        self.vdd = None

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
            "root": str(Path(__file__).resolve().parent.parent), "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]), "folder": os.environ["SIGNOFF_DIR"],
            "ibias": IBIAS, "lo": LO_SOURCE, "flo": LO_FREQUENCY, "rf": RF_SOURCE, "frf": RF_FREQUENCY,
            "cload": IF_LOAD}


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
    rig = Rig(TRIM_DECK % setting, setting["folder"])
    code, trimmable = rig.trim()

    rig.condition(setting["temp"], setting["vdd"], code)
    vrep, vg, tap = rig.op("vrep", "vg", "xvgbias.tap")
    eta, amplitude = _duty_cycle(rig)
    rig.set_code(UNTRIMMED_CODE)
    eta_untrimmed, _ = _duty_cycle(rig)

    ok = trimmable and 0.27 <= eta <= 0.33
    threshold = vg + amplitude * math.cos(math.pi * eta)
    _print("eta", eta)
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

def gain_bench(setting):
    rig = Rig(GAIN_DECK % setting, setting["folder"])
    code, trimmable = rig.trim()

    rig.condition(setting["temp"], setting["vdd"], code)
    gm3, id3 = rig.op(M3 + "[gm]", M3 + "[id]")
    time, data = rig.tran(["ifp", "ifn", GATE, COUPLING, "vsup#branch"], "300n", "5p")
    start, stop = 200e-9, 300e-9
    output = measure.tone(time, data["ifp"] - data["ifn"], IF_FREQUENCY, start, stop)
    gate = measure.tone(time, data[GATE], RF_FREQUENCY, start, stop)
    coupling = measure.tone(time, data[COUPLING], RF_FREQUENCY, start, stop)
    idd = -measure.average(time, data["vsup#branch"], start, stop)

    _print("cg_db", 20 * math.log10(abs(output) / abs(gate)))
    _print("idd_ma", idd * 1e3)
    _print("k", abs(coupling) / (gm3 * abs(gate)))
    _print("m3_ratio", id3 / (32 * IBIAS))
    _print("gm3_ms", gm3 * 1e3)
    _print("code", code)
    _print("trimmable", int(trimmable))
    _print("rf_gate_mv", abs(gate) * 1e3)


BENCHES = {"gain": gain_bench, "trim": trim_bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m kobolt.bench {'|'.join(BENCHES)}")
    BENCHES[argv[0]](_environment())


if __name__ == "__main__":
    main(sys.argv[1:])
