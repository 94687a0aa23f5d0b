# ----------------------------------------------------------------------------
# model.py      LPTV model of the kobolt mixer core
# ----------------------------------------------------------------------------
"""Harmonic transfer model of kobolt's own core.

It holds for kobolt's AC-coupled pair alone, whose switches carry no DC
current. The switches are tabulated at 0 V drain-source voltage and M3 is a
fixed transconductance, so a DC tail through the pair, and M3 leaving
saturation while both switches are off, lie outside it. The OFF-overlap result
of Generalized Noise Analysis of Active Mixers by Simple Linear Periodic
Time-Varying Circuit Model (section III), which rests on a DC tail, is
therefore not reproduced.

Kobolt's low flicker has another cause than the OFF-overlap of that paper. No
DC current flows in its switches, so a switch's flicker modulates no output
current directly and reaches the IF only through the ripple that the LO's gate
charge puts on cs and the IF nodes, which beta measures.
"""

import dataclasses
import math
import numbers

import numpy as np

F_LO = 1e9
SAMPLES = 2048            # points of one LO period for the Fourier coefficients
N_START, N_MAX = 8, 256
TOLERANCE_DB = 0.01

D, CS, IFP, IFN = range(4)


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Switch:
    """One switch, tabulated over its gate voltage at 0 V drain-source voltage.

    c_source and c_drain are the gate capacitances to cs and to the IF node,
    c_channel the capacitance between cs and the IF node.
    """
    volts: np.ndarray
    conductance: np.ndarray
    c_source: np.ndarray
    c_drain: np.ndarray
    c_channel: np.ndarray

    def __post_init__(self):
        volts = _row(self.volts, "gate voltage")
        if np.any(np.diff(volts) <= 0):
            raise ModelError("the gate voltages of a switch table must rise")
        for field in ("conductance", "c_source", "c_drain", "c_channel"):
            values = _row(getattr(self, field), field)
            if values.shape != volts.shape:
                raise ModelError(f"{field} has {values.size} entries for {volts.size} gate voltages")
            if np.any(values < 0):
                raise ModelError(f"{field} is negative")
            object.__setattr__(self, field, values)
        object.__setattr__(self, "volts", volts)

    def at(self, gate):
        """g, dg/dV, C_gs, C_gd, C_ds, Q_gs and Q_gd along a gate waveform."""
        table = {
            "g": self.conductance,
            "dg": np.gradient(self.conductance, self.volts),
            "c_source": self.c_source,
            "c_drain": self.c_drain,
            "c_channel": self.c_channel,
            "q_source": _integral(self.c_source, self.volts),
            "q_drain": _integral(self.c_drain, self.volts),
        }
        if gate.min() < self.volts[0] or gate.max() > self.volts[-1]:
            raise ModelError(f"the gate swings {gate.min():.3f} to {gate.max():.3f} V, "
                             f"outside the table's {self.volts[0]:.3f} to {self.volts[-1]:.3f} V")
        return {name: np.interp(gate, self.volts, values) for name, values in table.items()}


@dataclasses.dataclass(frozen=True)
class Mixer:
    """The small-signal network at one corner and code.

    The LO at gate k is bias[k] + Re(lo[k] exp(j w_LO t)). tail is a DC current
    into cs for the unit tests of the time-varying conductance path alone. The
    bench never sets it, because kobolt's pair carries none and the model does
    not hold with one.
    """
    gm3: complex
    g_d: float
    c_d: float
    c_c: float
    c_p: float
    r_s: float
    r_l: float
    c_if: float
    switches: tuple
    bias: tuple
    lo: tuple
    f_lo: float = F_LO
    tail: float = 0.0

    def __post_init__(self):
        for name in ("g_d", "c_d", "c_c", "c_p", "r_s", "r_l", "c_if", "f_lo", "tail"):
            value = getattr(self, name)
            if not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ModelError(f"{name} must be a finite number, not {value!r}")
            object.__setattr__(self, name, float(value))
            if name != "tail" and value < 0:
                raise ModelError(f"{name} must not be negative, not {value!r}")
        # g_d is d's only DC path, because Cc is open at DC
        for name in ("g_d", "r_s", "r_l", "f_lo", "c_c"):
            if getattr(self, name) == 0:
                raise ModelError(f"{name} must not be 0")
        if not np.isfinite(complex(self.gm3)) or self.gm3 == 0:
            raise ModelError(f"gm3 must be finite and not 0, not {self.gm3!r}")
        if len(self.switches) != 2 or not all(isinstance(s, Switch) for s in self.switches):
            raise ModelError("the mixer needs two switch tables")
        if len(self.bias) != 2 or len(self.lo) != 2:
            raise ModelError("the mixer needs a bias and an LO phasor at each gate")
        if not all(np.isfinite(complex(value)) for value in tuple(self.bias) + tuple(self.lo)):
            raise ModelError("a gate bias or LO phasor is not finite")


def to_record(mixer):
    """The mixer as plain numbers, for a JSON file."""
    fields = ("volts", "conductance", "c_source", "c_drain", "c_channel")
    return {"gm3": [mixer.gm3.real, mixer.gm3.imag], "g_d": mixer.g_d, "c_d": mixer.c_d, "c_c": mixer.c_c,
            "c_p": mixer.c_p, "r_s": mixer.r_s, "r_l": mixer.r_l, "c_if": mixer.c_if, "f_lo": mixer.f_lo,
            "tail": mixer.tail, "bias": [float(b) for b in mixer.bias], "lo": [[complex(a).real, complex(a).imag] for a in mixer.lo],
            "switches": [{field: [float(x) for x in getattr(switch, field)] for field in fields}
                         for switch in mixer.switches]}


def from_record(record):
    """The mixer that to_record wrote. A missing or garbled entry raises ModelError."""
    try:
        switches = tuple(Switch(**{field: np.asarray(table[field], float) for field in
                                   ("volts", "conductance", "c_source", "c_drain", "c_channel")})
                         for table in record["switches"])
        return Mixer(gm3=complex(*record["gm3"]), switches=switches,
                     bias=tuple(float(b) for b in record["bias"]), lo=tuple(complex(*a) for a in record["lo"]),
                     **{name: float(record[name]) for name in ("g_d", "c_d", "c_c", "c_p", "r_s", "r_l", "c_if", "f_lo", "tail")})
    except (KeyError, TypeError, ValueError) as error:
        if isinstance(error, ModelError):
            raise
        raise ModelError(f"the model record is incomplete or garbled: {error!r}") from None


def _row(values, what):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 3:
        raise ModelError(f"{what}: a table needs one row of at least 3 values")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{what} holds NaN or infinity")
    return values


def _integral(values, volts):
    steps = (values[1:] + values[:-1]) / 2 * np.diff(volts)
    return np.concatenate([[0.0], np.cumsum(steps)])


# ----------------------------------------------------------------------------
# duty cycle
# ----------------------------------------------------------------------------

def duty_cycle(v_t, v_g, amplitude):
    """eta = 1/2 - arcsin((V_T - V_G)/A_LO)/pi."""
    if not amplitude > 0:
        raise ModelError(f"the LO amplitude {amplitude!r} must be above 0")
    ratio = (v_t - v_g) / amplitude
    if not -1 <= ratio <= 1:
        raise ModelError(f"V_T - V_G = {v_t - v_g:.3f} V is beyond the LO amplitude {amplitude:.3f} V")
    return 0.5 - math.asin(ratio) / math.pi


def gate_for(eta, v_t, amplitude):
    """V_G that gives eta, the inverse of duty_cycle."""
    return v_t - amplitude * math.sin(math.pi * (0.5 - eta))


def threshold(switch, peak, share=0.1):
    """Gate voltage at which the switch conducts share of its conductance at peak."""
    g = np.interp(peak, switch.volts, switch.conductance)
    above = switch.conductance >= share * g
    if not above.any() or above[0]:
        raise ModelError("the switch table does not hold its threshold")
    i = np.nonzero(above)[0][0]
    v0, v1 = switch.volts[i - 1], switch.volts[i]
    g0, g1 = switch.conductance[i - 1], switch.conductance[i]
    return v0 + (share * g - g0) * (v1 - v0) / (g1 - g0)


# ----------------------------------------------------------------------------
# periodic waveforms
# ----------------------------------------------------------------------------

def lo_phase(samples=SAMPLES):
    return 2 * np.pi * np.arange(samples) / samples


def gate_waves(mixer, samples=SAMPLES):
    theta = lo_phase(samples)
    return [bias + np.real(lo * np.exp(1j * theta)) for bias, lo in zip(mixer.bias, mixer.lo)]


def fourier(wave):
    """Coefficients X_k of wave = sum X_k exp(j k w_LO t), indexed k mod len(wave)."""
    return np.fft.fft(wave) / len(wave)


def toeplitz(coefficients, n):
    """Harmonic transfer matrix of a product with a periodic wave, T[m, k] = X_(m-k)."""
    order = np.arange(-n, n + 1)
    return coefficients[(order[:, None] - order[None, :]) % len(coefficients)]


def harmonics(coefficients, n):
    """X_k for k = -n..n as one column."""
    return coefficients[np.arange(-n, n + 1) % len(coefficients)]


# ----------------------------------------------------------------------------
# harmonic transfer matrix of the network
# ----------------------------------------------------------------------------

class Network:
    """The node equations of d, cs, ifp and ifn at the frequencies f + n f_LO, |n| <= N.

    Each node voltage is a column of phasors, and A V = J holds the currents
    leaving each node through its elements on the left and the injected
    currents on the right.
    """

    def __init__(self, mixer, f, n, samples=SAMPLES):
        if samples < 4 * n + 2:
            raise ModelError(f"{samples} samples cannot hold {n} harmonics")
        self.mixer, self.f, self.n = mixer, f, n
        self.size = 2 * n + 1
        self.omega = 2 * np.pi * (f + np.arange(-n, n + 1) * mixer.f_lo)
        gates = gate_waves(mixer, samples)
        self.waves = [switch.at(gate) for switch, gate in zip(mixer.switches, gates)]
        self.matrix = self._assemble()

    def block(self, node):
        return slice(node * self.size, (node + 1) * self.size)

    def _assemble(self):
        m, n = self.mixer, self.n
        one = np.eye(self.size)
        w = np.diag(1j * self.omega)

        def varying(name, k):
            return toeplitz(fourier(self.waves[k][name]), n)

        y_d = m.g_d * one + w * m.c_d
        y_c = w * m.c_c
        y_s = one / m.r_s + w * m.c_p
        y_l = one / m.r_l + w * m.c_if
        switch = [varying("g", k) + w @ varying("c_channel", k) for k in (0, 1)]
        gate_cs = w @ (varying("c_source", 0) + varying("c_source", 1))
        gate_if = [w @ varying("c_drain", k) for k in (0, 1)]

        a = np.zeros((4 * self.size, 4 * self.size), complex)
        rows = {D: {D: y_d + y_c, CS: -y_c},
                CS: {D: -y_c, CS: y_c + y_s + switch[0] + switch[1] + gate_cs, IFP: -switch[0], IFN: -switch[1]},
                IFP: {CS: -switch[0], IFP: switch[0] + y_l + gate_if[0]},
                IFN: {CS: -switch[1], IFN: switch[1] + y_l + gate_if[1]}}
        for row, entries in rows.items():
            for column, value in entries.items():
                a[self.block(row), self.block(column)] = value
        return a

    def solve(self, currents):
        """Node voltages for injected currents {node: column of phasors}."""
        j = np.zeros(4 * self.size, complex)
        for node, column in currents.items():
            j[self.block(node)] += column
        v = np.linalg.solve(self.matrix, j)
        return {node: v[self.block(node)] for node in (D, CS, IFP, IFN)}

    def load(self):
        """Admittance of each IF node at the base frequency, RL and its capacitance."""
        return 1 / self.mixer.r_l + 2j * np.pi * self.f * self.mixer.c_if


def unit(n, harmonic, value=1.0):
    column = np.zeros(2 * n + 1, complex)
    column[n + harmonic] = value
    return column


# ----------------------------------------------------------------------------
# periodic state
# ----------------------------------------------------------------------------

def periodic_state(mixer, n, samples=SAMPLES):
    """Ripple of cs, ifp and ifn that the LO drives through the gate charges, as waves.

    The gate charge Q(V(t)) pushes dQ/dt into cs and the IF node, and the
    network answers at the LO harmonics.
    """
    network = Network(mixer, 0.0, n, samples)
    omega = network.omega
    currents = {CS: np.zeros(network.size, complex), IFP: None, IFN: None}
    for k, node in ((0, IFP), (1, IFN)):
        wave = network.waves[k]
        currents[CS] = currents[CS] + 1j * omega * harmonics(fourier(wave["q_source"]), n)
        currents[node] = 1j * omega * harmonics(fourier(wave["q_drain"]), n)
    currents[CS] = currents[CS] + unit(n, 0, mixer.tail)
    voltages = network.solve(currents)
    return {node: _wave(column, n, samples) for node, column in voltages.items()}


def _wave(column, n, samples):
    spectrum = np.zeros(samples, complex)
    spectrum[np.arange(-n, n + 1) % samples] = column
    return np.real(np.fft.ifft(spectrum) * samples)


# ----------------------------------------------------------------------------
# transfer functions
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Transfer:
    """The model's answer at one IF frequency and harmonic count.

    p[n] is p^(n)(f), the current into the differential IF load for a unit
    voltage at the M3 gate at f + n f_LO, and m1, m2 the same for a unit voltage
    at each switch gate at f. cg is |v(ifp) - v(ifn)| over the RF gate voltage
    at f + f_LO.
    """
    f: float
    n: int
    p: np.ndarray
    m1: complex
    m2: complex
    cg: float
    gm3: complex
    load: complex

    @property
    def alpha(self):
        """Thermal folding factor, sum of |p^(n)|^2 relative to |gm3|^2."""
        return float(np.sum(np.abs(self.p) ** 2) / abs(self.gm3) ** 2)

    @property
    def beta(self):
        """Flicker leakage m1^(0)(f), in siemens."""
        return self.m1

    @property
    def cg_db(self):
        return 20 * math.log10(self.cg) if self.cg > 0 else -math.inf


def transfer(mixer, f, n, samples=SAMPLES):
    if not (math.isfinite(f) and f >= 0):
        raise ModelError(f"the IF frequency {f!r} must be finite and at least 0")
    state = periodic_state(mixer, n, samples)
    network = Network(mixer, f, n, samples)
    y_load = network.load()
    inverse = np.linalg.inv(network.matrix)
    out_p, out_n = network.block(IFP).start + n, network.block(IFN).start + n

    # RF at the M3 gate: gm3 v sinks current from d at each harmonic
    d = network.block(D)
    output_row = inverse[out_p, d] - inverse[out_n, d]
    p = -mixer.gm3 * y_load * output_row
    cg = abs(-mixer.gm3 * output_row[n + 1])

    # a small voltage at each switch gate
    drive = []
    for k, node in ((0, IFP), (1, IFN)):
        wave = network.waves[k]
        v_ds = state[CS] - state[node]
        swing = harmonics(fourier(wave["dg"] * v_ds), n)
        currents = {CS: -swing + 1j * network.omega * harmonics(fourier(wave["c_source"]), n),
                    node: swing + 1j * network.omega * harmonics(fourier(wave["c_drain"]), n)}
        v = network.solve(currents)
        drive.append(complex(y_load * (v[IFP][n] - v[IFN][n])))
    return Transfer(f=f, n=n, p=p, m1=drive[0], m2=drive[1], cg=float(cg), gm3=mixer.gm3, load=complex(y_load))


def converged(mixer, f, tolerance_db=TOLERANCE_DB):
    """transfer() with N doubled until the gain moves by less than tolerance_db."""
    last = transfer(mixer, f, N_START)
    n = 2 * N_START
    while n <= N_MAX:
        result = transfer(mixer, f, n)
        if last.cg > 0 and result.cg > 0 and abs(result.cg_db - last.cg_db) < tolerance_db:
            return result
        if last.cg == 0 and result.cg == 0:
            return result
        last, n = result, 2 * n
    raise ModelError(f"the gain did not settle within {tolerance_db} dB by N = {N_MAX}")


def memoryless(mixer):
    """The same network without any capacitance that reaches cs.

    C_p, C_d (which reaches cs through Cc) and every gate and channel
    capacitance of the switches go to 0. Cc and the IF capacitance stay,
    because they couple the RF and filter the IF.
    """
    bare = tuple(dataclasses.replace(switch, c_source=np.zeros_like(switch.volts),
                                     c_drain=np.zeros_like(switch.volts), c_channel=np.zeros_like(switch.volts))
                 for switch in mixer.switches)
    return dataclasses.replace(mixer, c_p=0.0, c_d=0.0, switches=bare)


def biased(mixer, shift):
    """The same network with both gates moved by shift, for another duty cycle."""
    return dataclasses.replace(mixer, bias=tuple(b + shift for b in mixer.bias))


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------

def input_noise(s_out, cg):
    """Input-referred DSB density sqrt(S_out / (2 CG^2)) from the differential output density."""
    if not s_out >= 0 or not math.isfinite(s_out):
        raise ModelError(f"the output density {s_out!r} is not a density")
    if not cg >= 0 or not math.isfinite(cg):
        raise ModelError(f"the gain {cg!r} is not a gain")
    if cg == 0:
        return math.inf
    return math.sqrt(s_out / (2 * cg ** 2))


def output_noise(result, frozen, gm_density, switch_density):
    """Differential output density at result.f, in V^2/Hz.

    frozen is the phase-averaged IF-band density of the switches' channels,
    RL, Rs, RB and the bias generator. gm_density is the transconductor's noise
    referred to the M3 gate near f_LO, folded with alpha. switch_density holds
    the gate-referred flicker density of each switch, weighted by |beta|^2.
    """
    if len(switch_density) != 2:
        raise ModelError(f"{len(switch_density)} switch densities given for 2 switches")
    for name, value in (("frozen", frozen), ("gm_density", gm_density)) + tuple(
            (f"switch {k + 1}", value) for k, value in enumerate(switch_density)):
        if not value >= 0 or not math.isfinite(value):
            raise ModelError(f"the {name} density {value!r} is not a density")
    z_load = 1 / abs(result.load)
    folded = z_load ** 2 * abs(result.gm3) ** 2 * result.alpha * gm_density
    flicker = z_load ** 2 * (abs(result.m1) ** 2 * switch_density[0] + abs(result.m2) ** 2 * switch_density[1])
    return {"frozen": frozen, "transconductor": folded, "flicker": flicker,
            "total": frozen + folded + flicker}


def noise_figures(mixer, n, frequencies, frozen, gm_density, flicker):
    """Input-referred DSB density of each part and in all, V/rtHz, at each frequency.

    frozen and flicker hold one density for each frequency, gm_density one
    for all; flicker serves both switches.
    """
    figures = []
    for k, frequency in enumerate(frequencies):
        result = transfer(mixer, frequency, n)
        parts = output_noise(result, frozen[k], gm_density, (flicker[k], flicker[k]))
        figures.append({name: input_noise(value, result.cg) for name, value in parts.items()})
    return figures
