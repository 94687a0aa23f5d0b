# ----------------------------------------------------------------------------
# wiring.py      wiring capacitance of nets in an extracted netlist
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?f?$", re.IGNORECASE)
FIXED_NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "q": 3, "m": 4}


class WiringError(ValueError):
    pass


def value(text):
    """A SPICE number with its scale suffix, in farads."""
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"'{text}' is not a number")
    number, scale = match.groups()
    return float(number) * SCALES.get((scale or "").lower(), 1.0)


def statements(text, name):
    """Logical lines with comments removed and continuation lines joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"{name} line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def nodes(words):
    kind = words[0][0].lower()
    if kind == "x":
        positional = [word for word in words[1:] if "=" not in word]
        return positional[:-1]
    return words[1:1 + FIXED_NODES.get(kind, 0)]


# ----------------------------------------------------------------------------
# capacitance
# ----------------------------------------------------------------------------

def read(path):
    """Capacitor elements (net, net, farads) and every net of a netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WiringError(f"cannot read {path}: {error}") from None

    capacitors, nets, subcircuits = [], set(), 0
    for number, line in statements(text, path.name):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuits += 1
            nets.update(word.lower() for word in words[2:] if "=" not in word)
        elif keyword in (".include", ".inc", ".lib"):
            raise WiringError(f"{path.name} line {number}: capacitors behind '{words[0]}' would be missed")
        elif keyword.startswith("."):
            continue
        elif keyword[0] == "c":
            capacitors.append(capacitor(words, f"{path.name} line {number}"))
            nets.update(capacitors[-1][:2])
        else:
            nets.update(word.lower() for word in nodes(words))
    if subcircuits > 1:
        raise WiringError(f"{path.name} holds {subcircuits} subcircuits, not one flat netlist")
    return capacitors, nets


def capacitor(words, where):
    if len(words) < 4 or "=" in words[3]:
        raise WiringError(f"{where}: a capacitor needs two nets and a value: {' '.join(words)}")
    farads, multiplier = value(words[3]), 1.0
    for word in words[4:]:
        key, _, setting = word.partition("=")
        if key.lower() != "m" or not setting:
            raise WiringError(f"{where}: '{word}' is not understood on a capacitor")
        multiplier = value(setting)
    if farads < 0 or multiplier < 0:
        raise WiringError(f"{where}: negative capacitance in '{' '.join(words)}'")
    return words[1].lower(), words[2].lower(), farads * multiplier


def net_capacitance(path, names):
    """Total capacitance in fF of the capacitors that touch each named net."""
    capacitors, nets = read(path)
    totals = {}
    for name in names:
        net = name.lower()
        if net not in nets:
            raise WiringError(f"net {name} is not in {Path(path).name}")
        totals[name] = sum(farads for first, second, farads in capacitors if net in (first, second)) * 1e15
    return totals


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: python3 -m kobolt.wiring NETLIST NET [NET ...]")
    try:
        totals = net_capacitance(arguments[0], arguments[1:])
    except WiringError as error:
        raise SystemExit(f"wiring: {error}") from None
    for name, femtofarads in totals.items():
        print(f"{name}_ff = {femtofarads:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
