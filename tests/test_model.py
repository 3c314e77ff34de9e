import math

import numpy as np
import pytest

from pathlib import Path

from altank.model import (conductance_table, cv_fit, cv_shape, pair_capacitance, phasor,
                          resonance, settled_swing,
                          smallest_gain, spiral_conductance, spiral_fit, swing_average,
                          tank_capacitance, tuning_gains, varactor_first_harmonic,
                          worst_error_pct)

CASES = Path(__file__).parent / "cases"


def test_phasor_of_a_known_sine_on_an_uneven_grid():
    freq = 2.5e9
    rng = np.random.default_rng(3)
    t = np.sort(rng.uniform(0, 12e-9, 6000))
    v = 0.3 * np.cos(2 * math.pi * freq * t - 0.4) + 0.05 * np.cos(6 * math.pi * freq * t)
    p = phasor(t, v, freq, 2e-9, 20)
    assert abs(p) == pytest.approx(0.3, rel=2e-3)
    assert np.angle(p) == pytest.approx(-0.4, abs=2e-3)


def test_phasor_sign_of_a_quadrature_current():
    freq = 1e9
    t = np.linspace(0, 10e-9, 5001)
    # a capacitor's current leads its voltage
    p = phasor(t, -np.sin(2 * math.pi * freq * t), freq, 1e-9, 5)
    assert p.imag == pytest.approx(1, rel=1e-3)
    assert abs(p.real) < 1e-3


def test_phasor_rejects_a_window_past_the_record():
    t = np.linspace(0, 5e-9, 101)
    with pytest.raises(ValueError):
        phasor(t, np.sin(t), 1e9, 1e-9, 10)
    with pytest.raises(ValueError):
        phasor(t, np.full_like(t, np.nan), 1e9, 0, 2)


def test_spiral_fit_recovers_its_elements():
    freqs = np.linspace(2e9, 3e9, 21)
    omega = 2 * math.pi * freqs
    y = 1 / (4.3 + 1j * omega * 3.0e-9) + 1j * omega * 40e-15
    inductance, resistance, c_par = spiral_fit(freqs, y)
    assert inductance == pytest.approx(3.0e-9, rel=1e-2)
    assert resistance == pytest.approx(4.3, rel=2e-2)
    assert c_par == pytest.approx(40e-15, rel=0.1)


def test_spiral_fit_rejects_a_capacitor():
    freqs = np.linspace(2e9, 3e9, 5)
    with pytest.raises(ValueError):
        spiral_fit(freqs, 1e-4 + 1j * 2 * math.pi * freqs * 1e-12)
    with pytest.raises(ValueError):
        spiral_fit(freqs[:2], np.ones(2, dtype=complex))


def test_cv_fit_recovers_two_steps_in_both_orders():
    v = np.linspace(-0.3, 1.6, 40)
    truth = (0.93e-12, 0.30e-12, 0.39, 0.075, 0.11e-12, 0.63, 0.26)
    c = cv_shape(v, *truth)
    for order in (slice(None), slice(None, None, -1)):
        fit = cv_fit(v[order], c[order])
        assert fit["residual"] < 0.5e-15
        assert fit["cv_delta"] == pytest.approx(2 * truth[1], rel=0.05)
        assert fit["cv_v0"] == pytest.approx(truth[2], abs=0.01)


def test_cv_fit_rejects_a_falling_or_garbled_curve():
    v = np.linspace(0, 1.4, 20)
    with pytest.raises(ValueError):
        cv_fit(v, 1e-12 - 1e-13 * v)
    with pytest.raises(ValueError):
        cv_fit(v, np.full(20, np.nan))


def test_first_harmonic_of_a_flat_and_a_step_cv():
    # a constant C-V is its own average, halved by the two sides in series
    assert varactor_first_harmonic(0.5, 0.6, 1e-12, 0, 0.5, 0.1) == pytest.approx(0.5e-12)
    # a sharp step at the bias point: the sin^2 weight is symmetric, so half the step
    c = varactor_first_harmonic(0.5, 0.6, 0, 1e-12, 0.5, 1e-4, points=256)
    assert c == pytest.approx(0.25e-12, rel=1e-2)
    # far above the step the full step counts
    c_high = varactor_first_harmonic(1.5, 0.2, 0, 1e-12, 0.5, 0.05)
    assert c_high == pytest.approx(0.5e-12, rel=1e-3)


def test_settled_swing_of_a_current_limited_pair():
    l_tank, r_series, c = 3e-9, 4.5, 1.4e-12
    omega = resonance(l_tank, r_series, c)
    g = spiral_conductance(l_tank, r_series, omega)
    # a pair whose fundamental current saturates at 1.6 mA against 0.3 mS of loss
    amplitudes = np.array([0.4, 0.6, 0.8, 1.0])
    in_phase = 0.3e-3 * amplitudes - 1.6e-3 * np.tanh(amplitudes / 0.2)
    a, c_settled, current = settled_swing(amplitudes, in_phase, np.full(4, c - 40e-15),
                                          l_tank, r_series, 40e-15)
    exact = 1.6e-3 / (g + 0.3e-3)
    assert a == pytest.approx(exact, rel=2e-2)
    assert c_settled == pytest.approx(c - 40e-15)
    assert current == pytest.approx(g * a, rel=2e-2)


def test_settled_swing_needs_a_bracket():
    with pytest.raises(ValueError):
        settled_swing([0.4, 0.6], [-1e-4, -1.2e-4], [1.4e-12] * 2, 3e-9, 4.5, 0)
    with pytest.raises(ValueError):
        settled_swing([0.6, 0.4], [-2e-3, -1e-3], [1.4e-12] * 2, 3e-9, 4.5, 0)
    with pytest.raises(ValueError):
        resonance(3e-9, 100, 1.4e-12)


def test_worst_error_in_both_orders():
    core = {"a": 2.0e9, "b": 2.5e9}
    assert worst_error_pct({"a": 2.02e9, "b": 2.5e9}, core) == (pytest.approx(1.0), "a")
    assert worst_error_pct({"a": 2.0e9, "b": 2.45e9}, core) == (pytest.approx(2.0), "b")
    with pytest.raises(ValueError):
        worst_error_pct({"a": 1.0}, core)


def test_settled_swing_reaches_a_little_past_the_drives():
    l_tank, r_series, c = 3e-9, 4.5, 1.4e-12
    g = spiral_conductance(l_tank, r_series, resonance(l_tank, r_series, c))
    amplitudes = np.array([0.5, 0.6])
    # a flat 1.6 mA against the spiral alone settles at 1.6 mA / g, past 0.6 V
    in_phase = np.full(2, -1.6e-3)
    exact = 1.6e-3 / g
    assert 0.6 < exact < 0.6 + 0.5 * 0.1 * 4
    a, _, current = settled_swing(amplitudes, in_phase, np.full(2, c), l_tank, r_series, 0,
                                  reach=4)
    assert a == pytest.approx(exact, rel=1e-6)
    assert current == pytest.approx(1.6e-3)
    with pytest.raises(ValueError):
        settled_swing(amplitudes, in_phase, np.full(2, c), l_tank, r_series, 0, reach=0.5)
    with pytest.raises(ValueError):
        settled_swing(amplitudes, in_phase, np.full(2, c), l_tank, r_series, 0)


def test_conductance_table_of_the_core_sweep():
    level, conductance, _ = np.loadtxt(CASES / "model_ac_tt.txt", unpack=True)
    v_gate = 1.2 - level
    table = conductance_table(v_gate, conductance, -0.45, 0.1, 21)
    assert len(table) == 21
    # the floor is the depleted end, and the loss peaks where the channel forms
    assert table[0] == pytest.approx(0, abs=1e-12)
    assert np.all(table >= -1e-6)
    peak = -0.45 + 0.1 * int(np.argmax(table))
    assert 0.35 <= peak <= 0.55
    assert table.max() == pytest.approx(0.2575e-3, rel=0.01)
    with pytest.raises(ValueError):
        conductance_table(v_gate, conductance, -0.6, 0.1, 21)
    with pytest.raises(ValueError):
        conductance_table(v_gate, np.full_like(conductance, np.nan), -0.45, 0.1, 21)


def test_swing_average_of_flat_point_and_ramp_tables():
    table = np.full(11, 2e-4)
    assert swing_average(0.5, 0.6, 0.0, 0.1, table) == pytest.approx(2e-4)
    ramp = 1e-4 * np.arange(11)
    # a tiny swing reads the table at its bias, between points too
    assert swing_average(0.45, 1e-6, 0.0, 0.1, ramp) == pytest.approx(4.5e-4, rel=1e-6)
    # the sin^2 weight is even about the bias, so a linear table averages to its middle
    assert swing_average(0.5, 0.6, 0.0, 0.1, ramp, points=256) == pytest.approx(5e-4, rel=1e-6)
    # held past its ends
    assert swing_average(-1.0, 0.2, 0.0, 0.1, ramp) == pytest.approx(0.0)
    assert swing_average(2.0, 0.2, 0.0, 0.1, ramp) == pytest.approx(1e-3)


def test_pair_capacitance_between_and_past_its_points():
    table = [0.0, -10e-15, 12e-15, 50e-15, 85e-15]
    assert pair_capacitance(0.4, 0.4, 0.2, table) == pytest.approx(0.0)
    assert pair_capacitance(0.7, 0.4, 0.2, table) == pytest.approx(1e-15)
    assert pair_capacitance(1.2, 0.4, 0.2, table) == pytest.approx(85e-15)
    # the end segments carry on past the table
    assert pair_capacitance(1.3, 0.4, 0.2, table) == pytest.approx(102.5e-15)
    assert pair_capacitance(0.3, 0.4, 0.2, table) == pytest.approx(5e-15)
    with pytest.raises(ValueError):
        pair_capacitance(0.5, 0.4, 0.2, [1e-15])


def test_smallest_gain_finds_a_dip_and_a_fall():
    levels = np.linspace(0.2, 1.0, 81)
    freqs = 2.4e9 + 0.5e9 * levels - 0.4e9 * np.exp(-((levels - 0.9) / 0.05) ** 2)
    gain, level = smallest_gain(levels, freqs)
    assert gain < 0
    assert 0.8 < level < 0.9
    gain, level = smallest_gain(levels, 2.4e9 + 0.5e9 * levels)
    assert gain == pytest.approx(0.5e9, rel=1e-6)
    with pytest.raises(ValueError):
        smallest_gain([0.2, 0.2], [1.0, 2.0])


def test_tank_capacitance_inverts_resonance():
    l_tank, r_series = 3.0e-9, 4.5
    for capacitance in (1.1e-12, 1.4e-12, 1.7e-12):
        omega = resonance(l_tank, r_series, capacitance)
        assert tank_capacitance(l_tank, r_series, omega) == pytest.approx(capacitance, rel=1e-12)
    with pytest.raises(ValueError):
        tank_capacitance(l_tank, r_series, 0.0)


def test_tuning_gains_at_the_midpoints():
    middles, gains = tuning_gains([0.2, 0.4, 0.8], [2.40, 2.44, 2.42])
    assert middles == pytest.approx([0.3, 0.6])
    assert gains == pytest.approx([0.2, -0.05])
    with pytest.raises(ValueError):
        tuning_gains([0.4, 0.2], [2.40, 2.44])
