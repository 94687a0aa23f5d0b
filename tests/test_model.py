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


def test_memoryless_alpha_and_beta_are_time_averages():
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
    assert model.transfer(again, F_IF, 8).cg == pytest.approx(model.transfer(original, F_IF, 8).cg, rel=1e-12)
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


# ----------------------------------------------------------------------------
# input-referred noise
# ----------------------------------------------------------------------------

def test_input_noise_known_answer():
    assert model.input_noise(2 * (10 * 1e-9) ** 2, 10.0) == pytest.approx(1e-9, rel=1e-12)


def test_input_noise_scales_with_gain_and_density():
    s_out = 2 * (10 * 1e-9) ** 2
    assert model.input_noise(s_out, 20.0) == pytest.approx(0.5e-9, rel=1e-12)
    assert model.input_noise(4 * s_out, 10.0) == pytest.approx(2e-9, rel=1e-12)
