# ----------------------------------------------------------------------------
# test_model.py      LPTV mixer model against known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from kobolt import model

F_LO  = 1e9
F_IF  = 10e6
GM3   = 10e-3
V_T   = 0.5
VOLTS = np.round(np.linspace(-0.5, 1.5, 4001), 6)      # 0.5 mV steps


def switch(conductance):
    zero = np.zeros_like(VOLTS)
    return model.Switch(VOLTS, conductance, zero, zero, zero)


def mixer(table, bias, lo, **values):
    settings = dict(gm3=GM3, g_d=1e-9, c_d=0.0, c_c=1e-6, c_p=0.0, r_s=5e3, r_l=10.0, c_if=0.0)
    settings.update(values)
    return model.Mixer(switches=(table, table), bias=(bias, bias), lo=(lo, -lo), **settings)


def ramp(width, on=1.0, centre=0.0):
    """Conductance rising from 0 to on over width, starting centre * width below V_T."""
    return np.clip((VOLTS - V_T) / width + centre, 0, 1) * on


# ----------------------------------------------------------------------------
# memoryless limit
# ----------------------------------------------------------------------------

G_ON  = 20e-3
SLOPE = 0.030


def logistic(volts):
    return G_ON / (1 + np.exp(-(volts - V_T) / SLOPE))


def logistic_slope(volts):
    share = logistic(volts) / G_ON
    return G_ON * share * (1 - share) / SLOPE


def resistive(g1, g2, r_s, r_l, cs, ifp, ifn):
    """Voltages of cs, ifp and ifn at each instant for currents injected into them."""
    g_s, g_l = 1 / r_s, 1 / r_l
    matrix = np.zeros((g1.size, 3, 3))
    matrix[:, 0, 0] = g_s + g1 + g2
    matrix[:, 0, 1] = matrix[:, 1, 0] = -g1
    matrix[:, 0, 2] = matrix[:, 2, 0] = -g2
    matrix[:, 1, 1] = g1 + g_l
    matrix[:, 2, 2] = g2 + g_l
    currents = np.stack(np.broadcast_arrays(cs, ifp, ifn), axis=-1)
    return np.linalg.solve(matrix, currents[..., None])[..., 0].T


def test_memoryless_tail_case_matches_time_averages():
    # The DC tail lies outside kobolt's domain and serves only here, where it
    # gives the conductance path a beta that can be worked by hand.
    r_s, r_l, tail, bias, amplitude = 1e3, 200.0, 1e-3, 0.45, 0.4
    table = switch(logistic(VOLTS))
    network = model.memoryless(mixer(table, bias, amplitude, c_p=50e-15, r_s=r_s, r_l=r_l, tail=tail))
    assert network.c_p == 0.0
    result = model.transfer(network, F_IF, 64)

    # The network is solved at each instant on its own time grid, without the
    # harmonic matrices, so the check is independent of them.
    phase = 2 * np.pi * np.arange(4000) / 4000
    gate1 = bias + amplitude * np.cos(phase)
    gate2 = bias - amplitude * np.cos(phase)
    g1, g2 = logistic(gate1), logistic(gate2)

    # tail current sets v_DS1
    cs, ifp, _ = resistive(g1, g2, r_s, r_l, tail, 0.0, 0.0)
    v_ds1 = cs - ifp

    # M3 sinks gm3 from cs
    _, ifp, ifn = resistive(g1, g2, r_s, r_l, -GM3, 0.0, 0.0)
    p = (ifp - ifn) / r_l
    alpha = np.mean(p ** 2) / GM3 ** 2

    # g1' v_DS1 from cs to ifp
    norton = logistic_slope(gate1) * v_ds1
    _, ifp, ifn = resistive(g1, g2, r_s, r_l, -norton, norton, 0.0)
    beta = np.mean((ifp - ifn) / r_l)

    assert beta > 1e-4
    assert result.alpha == pytest.approx(alpha, rel=1e-3)
    assert result.beta.real == pytest.approx(beta, rel=1e-3)
    assert abs(result.beta.imag) < 1e-6 * beta


# kobolt's network
GRID    = np.round(np.arange(-0.45, 1.4501, 0.025), 6)
GM3_KOB = 20e-3 - 1.9e-3j
V_G_KOB = 0.379


def kobolt_switch():
    """A switch shaped like kobolt's: threshold near 0.70 V, 14 mS at the LO crest."""
    conductance = 0.08 * 0.036 * np.logaddexp(0, (GRID - 0.70) / 0.036)
    gate = 12.5e-15 + 20e-15 / (1 + np.exp(-(GRID - 0.55) / 0.1))
    channel = 7.5e-15 / (1 + np.exp((GRID - 0.72) / 0.05))
    return model.Switch(GRID, conductance, gate, gate, channel)


def kobolt_network():
    # g_d and C_IF are set near 0, unlike kobolt's, so that d passes gm3 v
    # into cs whole and the IF nodes stay resistive. The instantaneous solution
    # below is exact only then.
    return model.Mixer(gm3=GM3_KOB, g_d=1e-9, c_d=150e-15, c_c=3e-12, c_p=85e-15, r_s=5e3, r_l=1.5e3, c_if=0.0,
                       switches=(kobolt_switch(), kobolt_switch()), bias=(V_G_KOB, V_G_KOB), lo=(-0.5j, 0.5j))


def test_memoryless_kobolt_network_matches_time_averages():
    # Guards memoryless(): leaving in C_p, C_d or any one switch capacitance
    # moves alpha by 1 to 60 % or gives beta.
    network = kobolt_network()
    full = model.transfer(network, 100e3, 32)
    plain = model.transfer(model.memoryless(network), 100e3, 32)

    phase = 2 * np.pi * np.arange(4000) / 4000
    table = kobolt_switch()
    g1 = np.interp(V_G_KOB + np.real(-0.5j * np.exp(1j * phase)), GRID, table.conductance)
    g2 = np.interp(V_G_KOB + np.real(0.5j * np.exp(1j * phase)), GRID, table.conductance)
    _, ifp, ifn = resistive(g1, g2, 5e3, 1.5e3, -1.0, 0.0, 0.0)
    alpha = np.mean(((ifp - ifn) / 1.5e3) ** 2)

    # With no DC current and no charge v_DS stays at 0, so the time average
    # of g' v_DS, beta, is 0.
    assert plain.alpha == pytest.approx(alpha, rel=1e-3)
    assert abs(plain.beta) < 1e-12
    assert abs(full.beta) > 1e-6
    assert full.alpha < 0.5 * alpha


# ----------------------------------------------------------------------------
# conversion gain of hard switching
# ----------------------------------------------------------------------------

# The series converges like 1/N because cs jumps whenever both switches are off,
# so N is given here instead of taken from converged().
N_HARD = 128


def hard_gain(eta):
    amplitude = 0.5
    network = mixer(switch(ramp(0.050)), model.gate_for(eta, V_T, amplitude), amplitude, r_s=5e3, r_l=10.0)
    return model.transfer(network, F_IF, N_HARD).cg


def test_gain_of_hard_switching_at_eta_030():
    expected = GM3 * 2 / math.pi * math.sin(math.pi * 0.30) * 10.0
    assert abs(20 * math.log10(hard_gain(0.30) / expected)) < 0.1


def test_gain_ratio_of_eta_040_to_020():
    expected = math.sin(math.pi * 0.40) / math.sin(math.pi * 0.20)
    assert hard_gain(0.40) / hard_gain(0.20) == pytest.approx(expected, rel=0.02)


# ----------------------------------------------------------------------------
# sidebands and gate charge
# ----------------------------------------------------------------------------

# Both switches follow g = G (1/2 + (V - V_T)/W) with anti-phase gates, so
# g1 + g2 = G at every instant and g1 - g2 = (2 G A / W) cos(w_LO t). cs then
# sees a fixed admittance, and with RL near 0 every answer is a sum of LTI terms.
G_SUM  = 5e-3
A_LIN  = 0.25
W_LIN  = 4 * A_LIN
K_LIN  = G_SUM * A_LIN / W_LIN       # harmonics +1 and -1 of g1 - g2
C_GS   = 50e-15
C_GD   = 20e-15
C_CS   = 1e-12
RS_LIN = 5e3
RL_LIN = 1e-3
N_LIN  = 8


def linear_network():
    conductance = ramp(W_LIN, on=G_SUM, centre=0.5)
    zero = np.zeros_like(VOLTS)
    first = model.Switch(VOLTS, conductance, zero + C_GS, zero + C_GD, zero)
    second = model.Switch(VOLTS, conductance, zero, zero, zero)
    return model.Mixer(gm3=GM3, g_d=1e-9, c_d=0.0, c_c=1e-6, c_p=C_CS, r_s=RS_LIN, r_l=RL_LIN, c_if=0.0,
                       switches=(first, second), bias=(V_T, V_T), lo=(A_LIN, -A_LIN))


def y_cs(f):
    return 1 / RS_LIN + G_SUM + 2j * math.pi * f * (C_CS + C_GS)


def linear_answers(f):
    """Gain, alpha, m1 and m2 of linear_network() at f."""
    cg = RL_LIN * K_LIN * GM3 / abs(y_cs(f + F_LO))
    alpha = K_LIN ** 2 * (1 / abs(y_cs(f + F_LO)) ** 2 + 1 / abs(y_cs(f - F_LO)) ** 2)

    # LO ripple that the gate charge of switch 1 puts on cs, times g' = G / W
    ripple = {m: 2j * math.pi * m * F_LO * C_GS * A_LIN / 2 / y_cs(m * F_LO) for m in (1, -1)}
    swing = {m: G_SUM / W_LIN * ripple[m] for m in (1, -1)}
    m2 = K_LIN * sum(-swing[m] / y_cs(f + m * F_LO) for m in (1, -1))
    m1 = m2 + 2j * math.pi * f * C_GD
    return cg, alpha, m1, m2


def test_gain_is_read_at_upper_sideband():
    # Guards the harmonic index of the gain. At a 200 MHz IF the lower
    # sideband reads 2.1 dB above the upper one here.
    f = 200e6
    result = model.transfer(linear_network(), f, N_LIN)
    cg, alpha, _, _ = linear_answers(f)
    lower = RL_LIN * K_LIN * GM3 / abs(y_cs(f - F_LO))
    assert result.cg == pytest.approx(cg, rel=1e-4, abs=0)
    assert abs(result.p[N_LIN + 1]) * RL_LIN == pytest.approx(cg, rel=1e-4, abs=0)
    assert abs(result.p[N_LIN - 1]) * RL_LIN == pytest.approx(lower, rel=1e-4, abs=0)
    assert result.alpha == pytest.approx(alpha, rel=1e-4, abs=0)


@pytest.mark.parametrize("f", [10e6, 200e6])
def test_gate_charge_ripple_on_cs(f):
    # Guards the LO ripple of the gate charge (periodic_state) and the g' path:
    # a wrong sign or factor, or Q_gs and Q_gd swapped, moves m2 by 60 % or more.
    result = model.transfer(linear_network(), f, N_LIN)
    _, _, m1, m2 = linear_answers(f)
    assert result.m1 == pytest.approx(m1, rel=1e-4, abs=0)
    assert result.m2 == pytest.approx(m2, rel=1e-4, abs=0)


def test_gate_charge_of_a_conducting_switch():
    # Guards the gate capacitances of a driven gate: a wrong sign, a factor of
    # 2, or C_gs and C_gd swapped between cs and the IF node moves m1 by 4 % or
    # more. Switch 1 conducts 2 mS at every gate voltage and switch 2 is off,
    # so the network is LTI.
    f, g_on, c_gs, c_gd, c_p, r_l, c_if = 50e6, 2e-3, 40e-15, 15e-15, 0.2e-12, 1e3, 0.5e-12
    zero = np.zeros_like(VOLTS)
    on = model.Switch(VOLTS, zero + g_on, zero + c_gs, zero + c_gd, zero)
    off = model.Switch(VOLTS, zero, zero, zero, zero)
    network = model.Mixer(gm3=GM3, g_d=1e-9, c_d=0.0, c_c=1e-6, c_p=c_p, r_s=RS_LIN, r_l=r_l, c_if=c_if,
                          switches=(on, off), bias=(V_T, V_T), lo=(0.3, -0.3))
    result = model.transfer(network, f, N_LIN)

    s = 2j * math.pi * f
    y_s = 1 / RS_LIN + s * (c_p + c_gs)
    y_load = 1 / r_l + s * c_if
    y_p = y_load + s * c_gd
    v_p = ((y_s + g_on) * s * c_gd + g_on * s * c_gs) / ((y_s + g_on) * (g_on + y_p) - g_on ** 2)
    assert result.m1 == pytest.approx(y_load * v_p, rel=1e-4, abs=0)
    assert result.m2 == 0


# ----------------------------------------------------------------------------
# square-wave switches
# ----------------------------------------------------------------------------

# Reference: J. Lerdworatawee and W. Namgoong, "Generalized Noise Analysis of
# Active Mixers by Simple Linear Periodic Time-Varying Circuit Model", section II.
# Their printed eqs. 9 and 10 do not reduce correctly in every limit, so only
# the fast-settling limit (xi1 and xi2 near 0) is used.
ETA_SQUARE = 0.20
C_P        = 100e-15
F_T        = 20 * F_LO
G1         = 2 * math.pi * F_T * C_P / 5      # g1 + g_ds3 sets f_T
G_DS3      = 4 * G1
N_SQUARE   = 64


def square_network(lo_phase=0.0):
    # The limit leaves out the charge step on C_p at each switch edge, which is
    # about tau1/(eta T) of the harmonics. g_ds3 = 4 g1 keeps that step small.
    table = switch(ramp(0.005, on=G1, centre=0.5))
    bias = model.gate_for(ETA_SQUARE, V_T, 0.5)
    return mixer(table, bias, 0.5 * np.exp(1j * lo_phase), g_d=G_DS3, c_p=C_P, r_s=1e9, r_l=1e-3)


def test_square_wave_harmonics_match_fast_settling_limit():
    result = model.transfer(square_network(), F_IF, N_SQUARE)

    # The paper writes F(f - n f_LO) with its own harmonic index. p[n] is driven
    # at f + n f_LO, and F is taken there.
    n = np.arange(-N_SQUARE, N_SQUARE + 1)
    odd = n % 2 == 1
    p_n = np.zeros(n.size)
    p_n[odd] = 2 * np.abs(np.sin(n[odd] * math.pi * ETA_SQUARE)) / (np.abs(n[odd]) * math.pi)
    settled = G1 / (G1 + G_DS3 + 2j * math.pi * (F_IF + n * F_LO) * C_P)
    expected = p_n * GM3 * np.abs(settled)
    measured = np.abs(result.p)

    for harmonic in (-3, -1, 1, 3):
        assert measured[N_SQUARE + harmonic] == pytest.approx(expected[N_SQUARE + harmonic], rel=0.02)
    for harmonic in (-2, 0, 2):
        assert measured[N_SQUARE + harmonic] < 1e-6 * measured[N_SQUARE + 1]
    assert result.alpha == pytest.approx(np.sum(expected ** 2) / GM3 ** 2, rel=0.01)


def test_lo_phase_turns_harmonics():
    # An LO advanced by phi advances the switching by phi, so p[n] turns by
    # exp(-j n phi). The opposite sign means a mirrored harmonic index.
    phi = 0.7
    still = model.transfer(square_network(), F_IF, N_SQUARE).p
    turned = model.transfer(square_network(phi), F_IF, N_SQUARE).p
    for harmonic in (-3, -1, 1, 3):
        ratio = turned[N_SQUARE + harmonic] / still[N_SQUARE + harmonic]
        assert ratio == pytest.approx(np.exp(-1j * harmonic * phi), abs=1e-3)


# ----------------------------------------------------------------------------
# duty cycle
# ----------------------------------------------------------------------------

def test_duty_cycle_known_values():
    assert model.duty_cycle(0.5, 0.5 - 0.294, 0.5) == pytest.approx(0.30, abs=1e-3)
    assert model.duty_cycle(0.4, 0.4, 0.5) == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("eta", [0.05, 0.2, 0.3, 0.5, 0.7])
def test_gate_for_inverts_duty_cycle(eta):
    v_g = model.gate_for(eta, V_T, 0.5)
    assert model.duty_cycle(V_T, v_g, 0.5) == pytest.approx(eta, abs=1e-12)


@pytest.mark.parametrize("v_g", [-0.1, 1.1])
def test_duty_cycle_beyond_amplitude_is_refused(v_g):
    with pytest.raises(model.ModelError):
        model.duty_cycle(V_T, v_g, 0.5)


# ----------------------------------------------------------------------------
# garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bad", ["nan", "empty", "short", "falling", "negative"])
def test_garbled_switch_table_is_refused(bad):
    volts, conductance = VOLTS.copy(), ramp(0.050)
    caps = [np.zeros_like(VOLTS) for _ in range(3)]
    if bad == "nan":
        conductance[100] = np.nan
    elif bad == "empty":
        conductance = np.array([])
    elif bad == "short":
        caps[1] = caps[1][:-1]
    elif bad == "falling":
        volts = volts[::-1]
    else:
        caps[0][50] = -1e-15
    with pytest.raises(model.ModelError):
        model.Switch(volts, conductance, *caps)


@pytest.mark.parametrize("name, value", [
    ("r_l", 0.0), ("gm3", math.nan), ("c_p", -1e-15), ("c_d", math.inf), ("g_d", math.nan),
    ("g_d", 0.0), ("tail", math.nan),
])
def test_garbled_network_value_is_refused(name, value):
    with pytest.raises(model.ModelError):
        mixer(switch(ramp(0.050)), 0.3, 0.5, **{name: value})


def test_missing_switch_is_refused():
    table = switch(ramp(0.050))
    with pytest.raises(model.ModelError):
        model.Mixer(GM3, 1e-9, 0.0, 1e-6, 0.0, 5e3, 10.0, 0.0, (table,), (0.3, 0.3), (0.5, -0.5))


def test_bad_frequency_and_amplitude_are_refused():
    with pytest.raises(model.ModelError):
        model.transfer(mixer(switch(ramp(0.050)), 0.3, 0.5), math.nan, 8)
    with pytest.raises(model.ModelError):
        model.duty_cycle(0.5, 0.3, 0.0)


def test_record_round_trip_and_garbled_record():
    original = mixer(switch(ramp(0.050)), 0.3, 0.5, c_p=50e-15, tail=1e-4)
    record = model.to_record(original)
    again = model.from_record(record)
    assert model.transfer(again, F_IF, 8).cg == pytest.approx(model.transfer(original, F_IF, 8).cg, rel=1e-12, abs=0)
    assert again.tail == original.tail

    missing = dict(record)
    del missing["c_c"]
    garbled = dict(record, gm3="0.02")
    for bad in (missing, garbled):
        with pytest.raises(model.ModelError):
            model.from_record(bad)


def test_gate_swing_outside_table_is_refused():
    with pytest.raises(model.ModelError):
        model.transfer(mixer(switch(ramp(0.050)), 0.5, 1.2), F_IF, 8)


@pytest.mark.parametrize("density", [math.nan, math.inf, -1e-18])
def test_input_noise_refuses_bad_density(density):
    with pytest.raises(model.ModelError):
        model.input_noise(density, 10.0)


def test_input_noise_refuses_bad_gain():
    with pytest.raises(model.ModelError):
        model.input_noise(1e-16, math.nan)


@pytest.mark.parametrize("frozen, gm_density, switch_density", [
    (math.nan, 1e-18, (1e-12, 1e-12)),
    (1e-18, math.inf, (1e-12, 1e-12)),
    (1e-18, 1e-18, (1e-12, math.nan)),
    (1e-18, 1e-18, (1e-12,)),
])
def test_output_noise_refuses_bad_density(frozen, gm_density, switch_density):
    result = model.transfer(mixer(switch(ramp(0.050)), 0.3, 0.5), F_IF, 8)
    with pytest.raises(model.ModelError):
        model.output_noise(result, frozen, gm_density, switch_density)


def test_gate_charge_ripple_on_if_node():
    # Guards the LO ripple that the gate charge puts on the IF node: a wrong
    # sign or factor of Q_gd in periodic_state moves m1 by two thirds or more. cs is
    # held by a 1 mohm Rs, and switch 1 conducts k (V - V_T + 0.5)^2 with k so
    # small that its own loading of ifp stays below 1e-4.
    f, k, c_gd, r_l, c_if, amplitude = 1e3, 1e-7, 20e-15, 1e3, 1e-12, 0.25
    zero = np.zeros_like(VOLTS)
    rising = model.Switch(VOLTS, k * np.clip(VOLTS - V_T + 0.5, 0, None) ** 2, zero, zero + c_gd, zero)
    off = model.Switch(VOLTS, zero, zero, zero, zero)
    network = model.Mixer(gm3=GM3, g_d=1e-9, c_d=0.0, c_c=1e-6, c_p=0.0, r_s=1e-3, r_l=r_l, c_if=c_if,
                          switches=(rising, off), bias=(V_T, V_T), lo=(amplitude, -amplitude))
    result = model.transfer(network, f, N_LIN)

    def y_if(frequency):
        return 1 / r_l + 2j * math.pi * frequency * (c_if + c_gd)

    # g' = 2 k (V - V_T + 0.5) holds k A at harmonics +1 and -1, and v_DS = -v(ifp)
    ripple = {m: 2j * math.pi * m * F_LO * c_gd * amplitude / 2 / y_if(m * F_LO) for m in (1, -1)}
    swing = -k * amplitude * (ripple[1] + ripple[-1])
    s = 2j * math.pi * f
    assert result.m1 == pytest.approx((1 / r_l + s * c_if) * (swing + s * c_gd) / y_if(f), rel=1e-3, abs=0)


# ----------------------------------------------------------------------------
# noise sums
# ----------------------------------------------------------------------------

def test_output_noise_hand_sum():
    # Guards output_noise: a factor of 2 in any one term, the two switch
    # densities swapped, |load| taken as its real part, or a term left out of
    # the total fails.
    p = np.array([0, 3e-3, 0, 4e-3, 0])                  # alpha = 0.25 at gm3 = 10 mS
    result = model.Transfer(f=1e5, n=2, p=p, m1=3e-6, m2=1e-6j, cg=10.0, gm3=GM3, load=0.6e-3 + 0.8e-3j)
    parts = model.output_noise(result, 3e-17, 1e-18, (1e-12, 2e-12))

    # |Z|^2 = 1e6, |gm3|^2 = 1e-4
    assert parts["frozen"] == pytest.approx(3e-17, rel=1e-9, abs=0)
    assert parts["transconductor"] == pytest.approx(1e6 * 1e-4 * 0.25 * 1e-18, rel=1e-9, abs=0)
    assert parts["flicker"] == pytest.approx(1e6 * (9e-12 * 1e-12 + 1e-12 * 2e-12), rel=1e-9, abs=0)
    assert parts["total"] == pytest.approx(6.6e-17, rel=1e-9, abs=0)


def test_noise_figures_hand_sum():
    # Guards noise_figures and the transfer behind it: a factor of 2 in the
    # gain, alpha, beta or any one density, or one frequency's densities used
    # at the other, fails.
    frequencies, frozen, flicker, gm_density = (10e6, 200e6), (5e-30, 3e-30), (5e-14, 5e-15), 1e-18
    figures = model.noise_figures(linear_network(), N_LIN, frequencies, frozen, gm_density, flicker)
    for k, f in enumerate(frequencies):
        cg, alpha, m1, m2 = linear_answers(f)
        parts = {"frozen": frozen[k], "transconductor": RL_LIN ** 2 * GM3 ** 2 * alpha * gm_density,
                 "flicker": RL_LIN ** 2 * (abs(m1) ** 2 + abs(m2) ** 2) * flicker[k]}
        parts["total"] = sum(parts.values())
        for name, value in parts.items():
            assert figures[k][name] == pytest.approx(math.sqrt(value / (2 * cg ** 2)), rel=1e-4, abs=0)


# ----------------------------------------------------------------------------
# input-referred noise
# ----------------------------------------------------------------------------

def test_input_noise_known_answer():
    assert model.input_noise(2 * (10 * 1e-9) ** 2, 10.0) == pytest.approx(1e-9, rel=1e-12, abs=0)


def test_input_noise_scales_with_gain_and_density():
    s_out = 2 * (10 * 1e-9) ** 2
    assert model.input_noise(s_out, 20.0) == pytest.approx(0.5e-9, rel=1e-12, abs=0)
    assert model.input_noise(4 * s_out, 10.0) == pytest.approx(2e-9, rel=1e-12, abs=0)
