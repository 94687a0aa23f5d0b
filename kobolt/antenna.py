# ----------------------------------------------------------------------------
# antenna.py      Magic's antenna check on drawn cells
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
GDS_DIR  = ROOT / "build" / "gds"
SCRATCH  = ROOT / "build" / "antenna"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC  = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
TIMEOUT  = 900          # s, far beyond the largest cell's run
LAYERS   = ["locali", "metal1", "metal2", "metal3", "metal4", "metal5"]

# Magic writes the violations with 'antennacheck debug' only, on stderr, and
# leaves the net unnamed. The script below therefore lists every feedback
# entry with the nets under it, one metal layer at a time.
SCRIPT = """\
crashbackups stop
drc off
gds readonly true
gds read {{{gds}}}
if {{[cellname list exists {cell}] == 0}} {{
    puts "antenna missing {cell}"
    quit -noprompt
}}
load {cell}
puts "antenna cell {cell}"
select top cell
expand
extract all
if {{![file exists {cell}.ext]}} {{
    puts "antenna unextracted {cell}"
    quit -noprompt
}}
antennacheck debug
antennacheck
units internal
snap internal
puts "antenna scale [cif scale out]"
set count [feedback count]
puts "antenna feedback $count"
for {{set index 1}} {{$index <= $count}} {{incr index}} {{
    puts "antenna entry $index"
    feedback find $index
    puts "antenna box $index [box values]"
    foreach layer {{{layers}}} {{
        select clear
        select area $layer
        if {{[catch {{getnode}} nodes] == 0 && $nodes ne ""}} {{
            puts "antenna nodes $index $layer $nodes"
        }}
    }}
}}
puts "antenna end {cell}"
quit -noprompt
"""


class AntennaError(RuntimeError):
    pass


@dataclass
class Violation:
    plane: str
    ratio: float
    limit: float
    gate: tuple
    antenna: tuple
    instance: str = ""
    nets: list = field(default_factory=list)


@dataclass
class Entry:
    index: int
    text: str = ""
    box: tuple = None
    nodes: dict = field(default_factory=dict)


@dataclass
class Result:
    cell: str
    scale: float
    violations: list
    others: list


# ----------------------------------------------------------------------------
# parsing
# ----------------------------------------------------------------------------

RECT       = r"\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"
VIOLATION  = re.compile(r"Antenna violation detected at plane (\w+)$")
RATIO      = re.compile(r"Effective antenna ratio (\S+) > limit (\S+)$")
GATE       = re.compile(r"Gate rect " + RECT + "$")
ANTENNA    = re.compile(r"Antenna rect " + RECT + "$")
INSTANCE   = re.compile(r"Cell: (\S+)$")
ERROR_TEXT = re.compile(r"Antenna error at plane (\w+)$")


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise AntennaError(f"{what} '{text}' is not a number") from None


def violations(lines):
    """The blocks that 'antennacheck debug' prints, in Magic's order."""
    found, instance, block = [], "", None
    for line in lines:
        if match := INSTANCE.match(line):
            instance = match.group(1)
        elif match := VIOLATION.match(line):
            if block is not None:
                raise AntennaError(f"violation at plane {block['plane']} is cut short")
            block = {"plane": match.group(1), "instance": instance}
            instance = ""
        elif block is None:
            continue
        elif match := RATIO.match(line):
            block["ratio"] = number(match.group(1), "ratio")
            block["limit"] = number(match.group(2), "limit")
        elif match := GATE.match(line):
            block["gate"] = tuple(int(value) for value in match.groups())
        elif match := ANTENNA.match(line):
            block["antenna"] = tuple(int(value) for value in match.groups())
            if not {"ratio", "gate"} <= block.keys():
                raise AntennaError(f"violation at plane {block['plane']} lacks its ratio or gate")
            found.append(Violation(**block))
            block = None
    if block is not None:
        raise AntennaError(f"violation at plane {block['plane']} is cut short")
    return found


def entries(lines):
    """Feedback entries with their text, box and the nodes under them."""
    listed, current = {}, None
    for line in lines:
        words = line.split()
        if line.startswith("antenna entry "):
            current = Entry(int(words[2]))
            listed[current.index] = current
        elif line.startswith("antenna box "):
            index = int(words[2])
            if index not in listed or len(words) != 7:
                raise AntennaError(f"feedback box line '{line}' is garbled")
            listed[index].box = tuple(int(value) for value in words[3:])
            current = None
        elif line.startswith("antenna nodes "):
            index = int(words[2])
            if index not in listed or len(words) < 5:
                raise AntennaError(f"feedback nodes line '{line}' is garbled")
            listed[index].nodes[words[3]] = words[4:]
        elif current is not None:
            text = re.sub(r"^Feedback #\d+: ", "", line).strip()
            current.text = " ".join(part for part in (current.text, text) if part)
    return [listed[index] for index in sorted(listed)]


def marker(lines, prefix, cell):
    return any(line.strip() == f"antenna {prefix} {cell}" for line in lines)


def parse(text, cell):
    """Violations and other feedback from one run's output; raises on anything unexpected."""
    lines = [line.rstrip() for line in text.splitlines()]
    if marker(lines, "missing", cell):
        raise AntennaError(f"the GDS holds no cell {cell}")
    if marker(lines, "unextracted", cell):
        raise AntennaError(f"Magic did not extract {cell}")
    if not marker(lines, "cell", cell):
        raise AntennaError(f"Magic did not load {cell}")
    if not marker(lines, "end", cell):
        raise AntennaError(f"Magic's output for {cell} ends early, with no closing line")
    if "antennacheck finished." not in lines:
        raise AntennaError("antennacheck did not finish")

    counts = [line.split()[2] for line in lines if line.startswith("antenna feedback ")]
    scales = [line.split()[2] for line in lines if line.startswith("antenna scale ")]
    if len(counts) != 1 or not counts[0].isdigit() or len(scales) != 1:
        raise AntennaError("the feedback count or the scale is missing or garbled")
    scale = number(scales[0], "scale")

    found = violations(lines)
    listed = entries(lines)
    if len(listed) != int(counts[0]) or [entry.index for entry in listed] != list(range(1, len(listed) + 1)):
        raise AntennaError(f"Magic reported {counts[0]} feedback entries and {len(listed)} were read")
    if any(entry.box is None for entry in listed):
        raise AntennaError("a feedback entry has no box")

    marked = [entry for entry in listed if ERROR_TEXT.match(entry.text)]
    others = [entry for entry in listed if not ERROR_TEXT.match(entry.text)]
    if bool(marked) != bool(found):
        raise AntennaError(f"{len(marked)} antenna error marks and {len(found)} violations do not agree")
    name(found, marked)
    return Result(cell, scale, found, others)


def name(found, marked):
    """Names each violation's net from the marks Magic placed for it.

    Magic marks a violation's gate tiles, ending with the gate rectangle it
    printed, and then its antenna tiles, ending with the antenna rectangle.
    Only the antenna tiles are read for the net, because other nets' metal
    may cross a gate.
    """
    start = 0
    for violation in found:
        gate_end = find(marked, start, violation.gate, violation.plane, "gate")
        end = find(marked, gate_end + 1, violation.antenna, violation.plane, "antenna")
        nets = []
        for entry in marked[gate_end + 1:end + 1]:
            nets += [node for node in entry.nodes.get(violation.plane, []) if node not in nets]
        violation.nets = nets
        start = end + 1
    if start != len(marked):
        raise AntennaError(f"{len(marked) - start} antenna error marks belong to no violation")


def find(marked, start, rect, plane, what):
    for index in range(start, len(marked)):
        entry = marked[index]
        if entry.box == rect and ERROR_TEXT.match(entry.text).group(1) == plane:
            return index
    raise AntennaError(f"no mark of the violation at plane {plane} matches its {what} rectangle {rect}")


# ----------------------------------------------------------------------------
# running Magic
# ----------------------------------------------------------------------------

def run(cell, gds=None, rcfile=MAGICRC, scratch=None):
    gds = Path(gds or GDS_DIR / f"{cell}.gds")
    scratch = Path(scratch or SCRATCH / cell)
    if not gds.is_file():
        raise AntennaError(f"{gds} does not exist (run make layout)")
    if not Path(rcfile).is_file():
        raise AntennaError(f"Magic's startup file {rcfile} does not exist")
    if shutil.which("magic") is None:
        raise AntennaError("magic is not installed")

    # An old extraction would hide a failed one from the script's check.
    scratch.mkdir(parents=True, exist_ok=True)
    for old in scratch.glob("*.ext"):
        old.unlink()
    script = scratch / "antenna.tcl"
    script.write_text(SCRIPT.format(gds=gds.resolve(), cell=cell, layers=" ".join(LAYERS)))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    try:
        done = subprocess.run(command, cwd=scratch, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"Magic ran past {TIMEOUT} s on {cell}") from None

    # The debug lines come on stderr, so both streams are kept, one after the other.
    log = scratch / "magic.log"
    log.write_text(done.stdout + "\n" + done.stderr)
    if done.returncode != 0:
        raise AntennaError(f"Magic exited with status {done.returncode} on {cell}, see {log}")
    return read(log, cell)


def read(path, cell):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise AntennaError(f"cannot read Magic's output: {error}") from None
    return parse(text, cell)


def microns(rect, scale):
    return "({:.3f}, {:.3f}) to ({:.3f}, {:.3f}) um".format(*(value * scale for value in rect))


def report(result):
    lines = []
    for violation in result.violations:
        net = " ".join(violation.nets) or "unnamed"
        where = f" in {violation.instance}" if violation.instance not in ("", result.cell) else ""
        lines.append(f"{result.cell}: gate net {net}{where}, {violation.plane}, "
                     f"ratio {violation.ratio:g} > limit {violation.limit:g}, "
                     f"gate {microns(violation.gate, result.scale)}")
    texts = [entry.text for entry in result.others]
    for text in dict.fromkeys(texts):
        lines.append(f"{result.cell}: note, {texts.count(text)} x other feedback: {text}")
    verdict = "FAIL" if result.violations else "pass"
    lines.append(f"{result.cell}: {verdict}, {len(result.violations)} antenna violations, "
                 f"{len(result.others)} other feedback entries")
    return lines


def main(cells):
    if not cells:
        raise SystemExit("usage: python3 -m kobolt.antenna CELL [CELL ...]")
    status = 0
    for cell in cells:
        try:
            result = run(cell)
        except AntennaError as error:
            print(f"{cell}: ERROR, antenna check could not run: {error}")
            status = 2
            continue
        print("\n".join(report(result)))
        if result.violations:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
