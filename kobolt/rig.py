# ----------------------------------------------------------------------------
# rig.py      bench sources, decks and the shared simulator session
# ----------------------------------------------------------------------------

import os
from pathlib import Path

from kobolt import measure, tester
from kobolt.ngspice import Simulator

# bench sources
LO_FREQUENCY = 1e9
RF_FREQUENCY = 1.01e9
IF_FREQUENCY = 10e6
LO_SOURCE    = 0.5227     # open-circuit LO of each 50 ohm source, 0.500 V at the extracted gate at tt
RF_SOURCE    = 1.06e-3    # open-circuit RF, about 1 mV at the M3 gate
IBIAS        = 50e-6
TRIM_TEMP, TRIM_VDD = 27.0, 1.8

# gain transient, one IF period after 100 ns of settling
GAIN_STOP, GAIN_STEP = 200e-9, 10e-12
GAIN_WINDOW = (100e-9, 200e-9)

# top-level probes
GATE    = "xdut.xgm.g3"
LO_GATE = "xdut.gp"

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


def deck(name, setting, top_level=False, rf=0.0, sources=SOURCES):
    """benches/NAME.sp with the header, netlists and sources put below its title line.

    top_level is True for cells/kobolt.sp, or the path of another top level.
    """
    title, _, body = (ROOT / "benches" / f"{name}.sp").read_text().partition("\n")
    if top_level is True:
        top_level = TOP_LEVEL
    includes = [setting["header"], setting["netlist"]] + ([top_level] if top_level else [])
    text = sources % dict(setting, rf=rf)
    return "\n".join([title] + [f'.include "{path}"' for path in includes] + [text, body])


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

    def tran(self, saved, stop, step, start=0):
        # A save list outlives its analysis, so it is cleared for the operating points after.
        self.simulator.command("delete all")
        self.simulator.command("save " + " ".join(saved))
        try:
            self.simulator.command(f"tran {step} {stop} {start} {step}")
            time = self.simulator.vector("time")
            return time, {name: self.simulator.vector(name) for name in saved}
        finally:
            self.simulator.command("delete all")


def gain_transient(rig, extra, gate=GATE):
    """The gain transient: its time, the saved vectors, |v_IF / v_gate| and the gate tone."""
    time, data = rig.tran(["ifp", "ifn", gate] + extra, f"{GAIN_STOP:g}", f"{GAIN_STEP:g}")
    start, stop = GAIN_WINDOW
    output = measure.tone(time, data["ifp"] - data["ifn"], IF_FREQUENCY, start, stop)
    tone = measure.tone(time, data[gate], RF_FREQUENCY, start, stop)
    return time, data, abs(output) / abs(tone), tone


def environment():
    """The corner and netlists that signoff hands a command bench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    if missing := [name for name in needed if not os.environ.get(name)]:
        raise SystemExit(f"bench: {', '.join(missing)} not set; run it through signoff")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
            "folder": os.environ["SIGNOFF_DIR"], "ibias": IBIAS, "lo": LO_SOURCE, "flo": LO_FREQUENCY,
            "frf": RF_FREQUENCY, "sample": bool(os.environ.get("SIGNOFF_SEED"))}


def report(name, value):
    print(f"{name} = {value:.6g}")
