# ----------------------------------------------------------------------------
# bench.py      gain, trim and stability benches, trimmed first
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from kobolt import measure, tester, wiring
from kobolt.ngspice import SimulationError
from kobolt.rig import (GAIN_WINDOW, IBIAS, LO_FREQUENCY, LO_GATE, RF_FREQUENCY, RF_SOURCE, TOP_LEVEL, Rig, deck,
                        environment, gain_transient, report)

UNTRIMMED_CODE = 16
DRAIN_VOLTS = 0.01

# loop probes
CODE_SPREAD = 8           # codes either side of the trimmed one, the mismatch spread at one corner
VG_OPERATING = 0.1        # lowest V_G at which the bias amplifier is not railed
EXTREME_CODES = (0, tester.CODES - 1)   # broken at any V_G, because code 31 asks for about 0.06 V at ff hot
AC_POINTS, AC_START, AC_STOP = 50, 1e3, 10e9
METER_LOAD = 200e-12      # tester's probe and meter on each of vg and vrep

# schematic probes
COUPLING = "@c.xdut.xgm.xcc.c1[i]"
M3 = "@m.xdut.xgm.xm3.msky130_fd_pr__nfet_01v8"
MIRROR_RATIO = 16        # M3 fingers over the two reference units

# drawn top probes
# The extracted top is one flat subcircuit, in which a block's net keeps its
# path with an underscore.
TOP_GATE    = "xdut.xgm_g3"
LO_GATES    = {"gp": "xdut.gp", "gn": "xdut.gn"}
BLOCKS_ONLY = "kobolt_blocks"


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
    report("eta", eta)

    # A mismatch sample serves the yield row alone, and the spread before trim
    # is a corner figure, so a sample skips the untrimmed run. It costs as much
    # as the trimmed one, about 40% of the bench.
    if not setting["sample"]:
        rig.set_code(UNTRIMMED_CODE)
        eta_untrimmed, _ = _duty_cycle(rig)
        report("eta_untrimmed", eta_untrimmed)
    report("eta_ok", int(ok))
    report("code", code)
    report("trimmable", int(trimmable))
    report("vt_minus_vrep_mv", (threshold - vrep) * 1e3)
    report("vrep_minus_vg_mv", (vrep - vg) * 1e3)
    report("tap_minus_vrep_mv", (tap - vrep) * 1e3)
    report("lo_gate_v", amplitude)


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


def gain_bench(setting):
    rig = Rig(deck("gain", setting, top_level=True, rf=RF_SOURCE), setting["folder"])
    code, trimmable = rig.trim()

    rig.condition(setting["temp"], setting["vdd"], code)
    probes = _schematic_probes(rig)
    time, data, gain, gate = gain_transient(rig, [LO_GATE, "vsup#branch"] + ([COUPLING] if probes else []))
    start, stop = GAIN_WINDOW
    lo_gate = measure.tone(time, data[LO_GATE], LO_FREQUENCY, start, stop)
    idd = -measure.average(time, data["vsup#branch"], start, stop)

    report("cg_db", 20 * math.log10(gain))
    report("idd_ma", idd * 1e3)
    report("code", code)
    report("trimmable", int(trimmable))
    report("rf_gate_mv", abs(gate) * 1e3)
    report("lo_gate_v", abs(lo_gate))
    if probes:
        gm3, id3 = probes
        coupling = measure.tone(time, data[COUPLING], RF_FREQUENCY, start, stop)
        report("k", abs(coupling) / (gm3 * abs(gate)))
        report("m3_ratio", id3 / (MIRROR_RATIO * IBIAS))
        report("gm3_ms", gm3 * 1e3)


# ----------------------------------------------------------------------------
# drawn top
# ----------------------------------------------------------------------------

def _blocks_deck(setting):
    """The gain deck on the extracted blocks joined by cells/kobolt.sp alone, under another name."""
    text = TOP_LEVEL.read_text()
    text = re.sub(r"^\.subckt kobolt ", f".subckt {BLOCKS_ONLY} ", text, count=1, flags=re.MULTILINE)
    text = re.sub(r"^\.ends kobolt\b", f".ends {BLOCKS_ONLY}", text, count=1, flags=re.MULTILINE)
    if BLOCKS_ONLY not in text:
        raise SystemExit(f"bench: no subcircuit kobolt in {TOP_LEVEL}")
    path = Path(setting["folder"]) / f"{BLOCKS_ONLY}.sp"
    path.write_text(text)

    bench, count = re.subn(r"^(xdut .*) kobolt$", rf"\1 {BLOCKS_ONLY}", deck("gain", setting, path, RF_SOURCE),
                           flags=re.MULTILINE)
    if count != 1:
        raise SystemExit("bench: the gain deck has no single kobolt instance")
    return bench


def _lo_at_gates(time, data):
    start, stop = GAIN_WINDOW
    return {net: abs(measure.tone(time, data[probe], LO_FREQUENCY, start, stop)) for net, probe in LO_GATES.items()}


def top_bench(setting):
    rig = Rig(deck("gain", setting, rf=RF_SOURCE), setting["folder"])
    code, trimmable = rig.trim()
    rig.condition(setting["temp"], setting["vdd"], code)
    time, data, gain, _ = gain_transient(rig, list(LO_GATES.values()) + ["vsup#branch"], gate=TOP_GATE)
    start, stop = GAIN_WINDOW
    idd = -measure.average(time, data["vsup#branch"], start, stop)
    top = _lo_at_gates(time, data)

    # The blocks alone run at the top's code, so that only the wiring differs.
    rig.load(_blocks_deck(setting), "blocks")
    rig.condition(setting["temp"], setting["vdd"], code)
    time, data, blocks_gain, _ = gain_transient(rig, list(LO_GATES.values()))
    blocks = _lo_at_gates(time, data)
    shift, worst = measure.largest_shift([(net, top[net], blocks[net]) for net in LO_GATES])

    report("cg_db", 20 * math.log10(gain))
    report("cg_blocks_db", 20 * math.log10(blocks_gain))
    report("idd_ma", idd * 1e3)
    report("code", code)
    report("trimmable", int(trimmable))
    for net in LO_GATES:
        report(f"lo_{net}_v", top[net])
        report(f"lo_{net}_blocks_v", blocks[net])
    report("lo_shift_pct", shift * 100)
    print(f"largest LO shift at {worst}")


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


def _bias_codes(code):
    """The trimmed code, the codes that one corner's mismatch spread reaches, and both ends."""
    spread = range(max(0, code - CODE_SPREAD), min(tester.CODES - 1, code + CODE_SPREAD) + 1)
    return sorted(set(spread) | set(EXTREME_CODES))


def _bias_loop(rig, code):
    """The bias loop broken at each code of _bias_codes: readings for lowest_margin."""
    readings = []
    for step in _bias_codes(code):
        rig.set_code(step)
        (vg,) = rig.op("vg")
        if vg < VG_OPERATING and step not in EXTREME_CODES:
            readings.append((step, vg, None, None))
            continue
        margin, crossing = _loop(rig, "vpb", "ipb", "vga", "gate_bias")
        readings.append((step, vg, margin, crossing))
    rig.set_code(code)
    return readings


def stability_bench(setting):
    rig = Rig(deck("stability", setting), setting["folder"])
    code, trimmable = rig.trim()
    rig.condition(setting["temp"], setting["vdd"], code)

    load_margin, load_crossing = _loop(rig, "vpm", "ipm", "f4", "g4")
    report("m4_pm_deg", load_margin)
    report("m4_ugf_mhz", load_crossing / 1e6)

    # The bias loop is broken at the trimmed code, at the codes that the
    # mismatch spread of one corner reaches and at both ends of the DAC, with
    # the tester ports open and with the meter's probe on both. Inside the
    # spread, a code that asks the amplifier for a V_G near ground is a railed
    # loop, not the operating one.
    margins = []
    for case, load in (("open", "1e-18"), ("meter", f"{METER_LOAD:g}")):
        rig.simulator.command(f"alter cmeter_vg = {load}")
        rig.simulator.command(f"alter cmeter_vrep = {load}")
        readings = _bias_loop(rig, code)
        for step, vg, margin, _ in readings:
            if case == "open":
                report(f"vg_code{step:02d}", vg)
            if margin is not None:
                report(f"bias_pm_{case}_deg_code{step:02d}", margin)
        margin, crossing, worst = measure.lowest_margin(readings, VG_OPERATING, EXTREME_CODES)
        report(f"bias_pm_{case}_deg", margin)
        report(f"bias_ugf_{case}_mhz", crossing / 1e6)
        report(f"bias_worst_code_{case}", worst)
        margins.append(margin)

    report("code", code)
    report("trimmable", int(trimmable))
    report("pm_deg", min(margins + [load_margin]))


# ----------------------------------------------------------------------------
# bias generator headroom
# ----------------------------------------------------------------------------

def cell_devices(netlist, cell):
    """(instance, drain, gate, source, model) of each MOSFET in one subcircuit of a netlist."""
    inside, devices = False, []
    for _, line in wiring.statements(open(netlist).read(), str(netlist)):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) >= 6 and "fet" in words[5]:
            devices.append((words[0], words[1], words[2], words[3], words[5]))
    if not devices:
        raise SystemExit(f"bench: no MOSFET of {cell} in {netlist}")
    return devices


def margin_bench(setting):
    rig = Rig(deck("trim", setting), setting["folder"])
    code, trimmable = rig.trim()
    rig.condition(setting["temp"], setting["vdd"], code)
    rig.op()

    devices = cell_devices(setting["netlist"], "kobolt_vgbias")
    readings = []
    for instance, drain, gate, source, model in devices:
        probe = f"@m.xvgbias.{instance}.m{model}"
        values = [rig.simulator.value(f"{probe}[{name}]") for name in ("id", "vds", "vdsat")]
        readings.append((f"{instance} (d {drain}, g {gate}, s {source})", *values))
    margin, device = measure.saturation_margins(readings)

    print(f"lowest margin: {device}")
    report("margin_mv", margin * 1e3)
    report("code", code)
    report("trimmable", int(trimmable))


# ----------------------------------------------------------------------------
# duty-cycle DAC steps
# ----------------------------------------------------------------------------

def steps_bench(setting):
    rig = Rig(deck("blocks/kobolt_vgbias_steps", setting), setting["folder"])
    rig.condition(setting["temp"], setting["vdd"], 0)
    deltas = []
    for code in range(tester.CODES):
        rig.set_code(code)
        vrep, vg = rig.op("vrep", "vg")
        deltas.append(vrep - vg)
    error, lsb, monotonic = measure.dac_steps(deltas)

    report("step_error_mv", error * 1e3)
    report("lsb_mv", lsb * 1e3)
    report("monotonic", int(monotonic))
    report("delta_code0_mv", deltas[0] * 1e3)


BENCHES = {"gain": gain_bench, "trim": trim_bench, "stability": stability_bench, "margin": margin_bench,
           "steps": steps_bench, "top": top_bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m kobolt.bench {'|'.join(BENCHES)}")
    BENCHES[argv[0]](environment())


if __name__ == "__main__":
    main(sys.argv[1:])
