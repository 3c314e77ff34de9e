import math
from pathlib import Path

import numpy as np
import pytest

from altank.pnoise import (closed_form_noise_factor, cycle_average, cycle_window,
                           fm_noise_dbc, frequency_slope, inductance,
                           large_signal_conductance, mos_instances, noise_factor, noise_summary,
                           pair_and_tail, pair_self_conductance, port_noise, power_sum_dbc,
                           print_values, probe_pair, read_print, secant_level, series_loss,
                           settled_swing, tank_conductance, tank_quality, tank_resonance,
                           tuning_gain, vtune_noise_density)

CASES = Path(__file__).parent / "cases"
DIVIDER = CASES / "pnoise_divider_noise.txt"
CORE = CASES / "pnoise_core.spice"
AC = CASES / "pnoise_ac.txt"

# 4kT at 27 C: 4 * 1.380649e-23 * 300.15
FOUR_KT = 1.657607e-20


def write(tmp_path, lines):
    path = tmp_path / "print.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# print files

def test_read_real_values():
    values = print_values(AC, ["ytank", "y21"])
    assert values["ytank"] == pytest.approx(complex(-5.881810883e-03, 4.7422996716e-04))
    assert isinstance(values["y21"], complex)
    entries = read_print(DIVIDER)
    assert entries[0] == ("frequency", 1e9)
    assert ("onoise_r.xa.r1_1overf", 0.0) in entries


def test_names_with_spaces(tmp_path):
    path = write(tmp_path, ["onoise_n.xr.nr1_body thermal noise = 1.5e-08", "", "x = 2"])
    assert read_print(path) == [("onoise_n.xr.nr1_body thermal noise", 1.5e-8), ("x", 2.0)]


@pytest.mark.parametrize("line", [
    "ytank -5.8e-03", "ytank = abc", "ytank = nan", "ytank = 1,inf", "ytank = 1,2,3", " = 1",
])
def test_garbled_print(tmp_path, line):
    with pytest.raises(ValueError):
        read_print(write(tmp_path, ["y21 = 1e-3", line]))


def test_empty_and_missing(tmp_path):
    with pytest.raises(ValueError):
        read_print(write(tmp_path, [""]))
    with pytest.raises(FileNotFoundError):
        read_print(tmp_path / "absent.txt")
    with pytest.raises(ValueError, match="0 times"):
        print_values(AC, ["y33"])
    with pytest.raises(ValueError, match="2 times"):
        print_values(write(tmp_path, ["y21 = 1", "y21 = 2"]), ["y21"])


# noise summary of a real ngspice run: 1k, 3k and 2k with 1 pF, in parallel at 1 GHz

def test_device_totals():
    devices, onoise, inoise = noise_summary(DIVIDER)
    assert sorted(devices) == ["r.xa.r1", "r.xb.r1", "r.xc.r1"]
    assert devices["r.xa.r1"] == pytest.approx(2.224047e-09 ** 2)
    assert onoise == pytest.approx(3.008789e-09 ** 2)
    assert inoise == pytest.approx(5.507931e-12 ** 2)


def test_port_noise_is_4kt_re_y():
    summary = noise_summary(DIVIDER)
    assert port_noise(*summary, ["xa"]) == pytest.approx(FOUR_KT / 1e3, rel=1e-4)
    assert port_noise(*summary, ["xb"]) == pytest.approx(FOUR_KT / 3e3, rel=1e-4)
    # 2k in series with 1 pF at 1 GHz: Re(Y) = 2000 / (2000^2 + 159.155^2) = 4.968536e-4
    assert port_noise(*summary, ["xc"]) == pytest.approx(FOUR_KT * 4.968536e-4, rel=1e-4)
    assert port_noise(*summary, ["xa", "xb"]) == pytest.approx(FOUR_KT * 4 / 3e3, rel=1e-4)


def test_port_noise_needs_whole_instance_names():
    summary = noise_summary(DIVIDER)
    for path in ("x", "xd", "r1"):
        with pytest.raises(ValueError, match="no noise"):
            port_noise(*summary, [path])


def garble_summary(lines, how):
    body = list(lines)
    if how == "no total":
        body = [line for line in body if not line.startswith("onoise_spectrum")]
    elif how == "no input":
        body = [line for line in body if not line.startswith("inoise_spectrum")]
    elif how == "wrong total":
        body = [line.replace("3.008789e-09", "3.5e-09") for line in body]
    elif how == "lost device":
        body = [line for line in body if not line.startswith(("onoise_r.xb.r1 ", "onoise_r.xb.r1_thermal"))]
    elif how == "negative":
        body = [line.replace("= 1.284054e-09", "= -1.284054e-09") for line in body]
    elif how == "nan":
        body = [line.replace("= 1.284054e-09", "= nan") for line in body]
    elif how == "repeated device":
        body.append(next(line for line in body if line.startswith("onoise_r.xa.r1 ")))
    return body


@pytest.mark.parametrize("how", [
    "no total", "no input", "wrong total", "lost device", "negative", "nan", "repeated device",
])
def test_garbled_summary(tmp_path, how):
    lines = DIVIDER.read_text().splitlines()
    with pytest.raises(ValueError):
        noise_summary(write(tmp_path, garble_summary(lines, how)))


# tank loss

def test_tank_conductance_by_hand():
    # rest of the tank 2 mS; each half gm 17 mS, gds 1.4 mS; y12 -10 uS in all
    g_rest, gm, gds, g12 = 2e-3, 17e-3, 1.4e-3, -1e-5
    y_total = complex(g_rest + (2 * gds - 2 * gm - g12) / 4, 1e-4)
    result = tank_conductance(y_total, complex(2 * gm, -3e-3), complex(g12, -3e-3))
    assert result == pytest.approx(g_rest + gds / 2, rel=1e-9)


def test_tank_conductance_of_real_run():
    values = print_values(AC, ["ytank", "y21", "y12", "y11", "y22"])
    g_tank = tank_conductance(values["ytank"], values["y21"], values["y12"])
    # -5.881810883e-3 + (3.4665787198e-2 - 5.409296373e-6) / 4
    assert g_tank == pytest.approx(2.783283592e-3, rel=1e-8)
    # (1.2853311110e-5 + 2.7723753676e-3) / 4
    assert pair_self_conductance(values["y11"], values["y22"]) == pytest.approx(6.963072e-4, rel=1e-6)


def test_tank_conductance_sign():
    # y21 with its sign swapped leaves the pair's gain in the loss
    with pytest.raises(ValueError):
        tank_conductance(complex(-5.88e-3, 0), complex(-3.47e-2, 0), complex(0, 0))


def test_series_loss_by_hand():
    # (2 pi 2.2164e9 3e-9)^2 = 41.7782^2 = 1745.41
    assert series_loss(3.351e-3, 2.2164e9, 3e-9) == pytest.approx(5.8489, rel=1e-4)
    assert series_loss(6.702e-3, 2.2164e9, 3e-9) == pytest.approx(2 * 5.8489, rel=1e-4)
    assert series_loss(3.351e-3, 2 * 2.2164e9, 3e-9) == pytest.approx(4 * 5.8489, rel=1e-4)
    with pytest.raises(ValueError):
        series_loss(-3.351e-3, 2.2164e9, 3e-9)


def test_inductance_by_hand():
    # the spiral pair at 100 MHz: 1.8844897 ohm of reactance
    assert inductance(complex(4.28, 1.8844897), 1e8) == pytest.approx(2.999259e-9, rel=1e-5)
    with pytest.raises(ValueError):
        inductance(complex(4.28, -1.88), 1e8)


def test_noise_factor_by_hand():
    # 2.5 * 4kT * 3 mS at 27 C
    assert noise_factor(1.243205e-22, 3e-3, 27) == pytest.approx(2.5, rel=1e-5)
    # the same density is 2.5 * 300.15 / 233.15 at -40 C
    assert noise_factor(1.243205e-22, 3e-3, -40) == pytest.approx(3.21842, rel=1e-5)
    assert noise_factor(0.0, 3e-3, 27) == 0.0
    for args in ((math.nan, 3e-3, 27), (-1e-22, 3e-3, 27), (1e-22, 0.0, 27), (1e-22, 3e-3, -300)):
        with pytest.raises(ValueError):
            noise_factor(*args)


# settled swing

def test_settled_swing():
    t = np.arange(0, 40e-9, 0.2e-9)
    env = 0.6 + 0.001 * np.cos(t * 3e9)
    assert settled_swing(t, env, 16e-9, 38e-9) == pytest.approx(0.6, abs=2e-4)


def test_unsettled_swing():
    t = np.arange(0, 40e-9, 0.2e-9)
    env = 0.6 - 0.1 * np.exp(-t / 10e-9)
    with pytest.raises(ValueError, match="not settled"):
        settled_swing(t, env, 16e-9, 38e-9)
    with pytest.raises(ValueError, match="too few"):
        settled_swing(t[:85], env[:85], 16e-9, 38e-9)


# pair and tail in a netlist

def test_pair_and_tail():
    pair, tail_net, tail = pair_and_tail(CORE.read_text(), "altank_core")
    assert [device[:5] for device in pair] == [
        ("x1", "tankn", "tankp", "xpair_tail", "vss"),
        ("x22", "tankp", "tankn", "xpair_tail", "vss"),
        ("x29", "tankp", "tankn", "xpair_tail", "vss"),
        ("x97", "tankn", "tankp", "xpair_tail", "vss"),
    ]
    assert "m=80" in pair[0][6] and "pre_layout=0" in pair[0][6]
    assert tail_net == "xpair_tail"
    assert tail == ["x7", "x10"]


def test_no_pair():
    text = CORE.read_text()
    with pytest.raises(ValueError, match="no complete subcircuit"):
        pair_and_tail(text, "nokit_core")
    lines = [line for line in text.splitlines() if not line.startswith(("X22", "X29"))]
    with pytest.raises(ValueError, match="drains into tankp"):
        pair_and_tail("\n".join(lines), "altank_core")


def test_pair_on_two_tails():
    text = CORE.read_text().replace("X29 tankp tankn xpair_tail", "X29 tankp tankn other_tail")
    with pytest.raises(ValueError, match="several nets"):
        pair_and_tail(text, "altank_core")


def test_tail_that_reaches_the_tank():
    text = CORE.read_text().replace("X10 vss en xpair_foot", "X10 tankp en xpair_foot")
    with pytest.raises(ValueError, match="joins the tail"):
        pair_and_tail(text, "altank_core")


def test_commutated_tail_factor_by_hand():
    from scipy.constants import Boltzmann, zero_Celsius

    from altank.pnoise import commutated_tail_factor
    # a tail with 4kT x 10 mS of noise against a 3 mS tank: F = 10/3/pi^2
    four_kt = 4 * Boltzmann * (27 + zero_Celsius)
    assert commutated_tail_factor(four_kt * 10e-3, 3e-3, 27) == pytest.approx(0.3377, rel=1e-3)
    with pytest.raises(ValueError):
        commutated_tail_factor(-1.0, 3e-3, 27)


def test_excess_noise_factor_by_hand():
    from scipy.constants import Boltzmann, zero_Celsius

    from altank.pnoise import excess_noise_factor
    four_kt = 4 * Boltzmann * (27 + zero_Celsius)
    # 3 mS of tank loss, 0.5 mS of it the pair's: 2.5 mS of loss elsewhere
    assert excess_noise_factor(four_kt * 2.5e-3, 3e-3, 0.5e-3, 27) == pytest.approx(0, abs=1e-9)
    assert excess_noise_factor(four_kt * 3.4e-3, 3e-3, 0.5e-3, 27) == pytest.approx(0.3)
    assert excess_noise_factor(four_kt * 2.0e-3, 3e-3, 0.5e-3, 27) == 0.0
    with pytest.raises(ValueError):
        excess_noise_factor(four_kt * 2e-3, 3e-3, 3e-3, 27)


# whole cycles, averages and fundamentals

F_TEST = 2.5e9
T_TEST = np.arange(0, 12e-9, 2e-12)


def test_cycle_average_and_window():
    v = 0.8 * np.sin(2 * math.pi * F_TEST * T_TEST)
    tail = 0.35 + 0.1 * np.cos(4 * math.pi * F_TEST * T_TEST)
    begin, end, cycles = cycle_window(T_TEST, v, 2e-9, 10e-9)
    assert cycles == 20
    assert (end - begin) * F_TEST == pytest.approx(20, rel=1e-4)
    assert cycle_average(T_TEST, tail, begin, end) == pytest.approx(0.35, abs=1e-5)
    with pytest.raises(ValueError, match="cycles"):
        cycle_window(T_TEST, v, 2e-9, 3e-9)
    with pytest.raises(ValueError, match="inside the record"):
        cycle_average(T_TEST, tail, 1e-9, 13e-9)


def test_large_signal_conductance_by_hand():
    # 1.2 mA in phase on 0.8 V peak is 1.5 mS; quadrature, harmonics and dc add nothing
    phase = 2 * math.pi * F_TEST * T_TEST
    v = 0.8 * np.sin(phase)
    i = (1.2e-3 * np.sin(phase) + 0.9e-3 * np.cos(phase) + 0.4e-3 * np.sin(3 * phase)
         + 0.2e-3 * np.cos(2 * phase) + 2e-3)
    assert large_signal_conductance(T_TEST, v, i, 2e-9, 11e-9) == pytest.approx(1.5e-3, rel=1e-3)
    assert large_signal_conductance(T_TEST, 2 * v, i, 2e-9, 11e-9) == pytest.approx(0.75e-3, rel=1e-3)
    # a square wave of +-1 mA has 4/pi mA of fundamental
    square = 1e-3 * np.sign(np.sin(phase))
    assert large_signal_conductance(T_TEST, v, square, 2e-9, 11e-9) == pytest.approx(
        4 / math.pi * 1e-3 / 0.8, rel=2e-3)


def test_large_signal_conductance_rejects():
    phase = 2 * math.pi * F_TEST * T_TEST
    v = 0.8 * np.sin(phase)
    # the current with its sign swapped is a gain, not a loss
    with pytest.raises(ValueError, match="not a loss"):
        large_signal_conductance(T_TEST, v, -1.2e-3 * np.sin(phase), 2e-9, 11e-9)
    garbled = 1.2e-3 * np.sin(phase)
    garbled[3000] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        large_signal_conductance(T_TEST, v, garbled, 2e-9, 11e-9)
    with pytest.raises(ValueError, match="equal length"):
        large_signal_conductance(T_TEST, v, garbled[:-5], 2e-9, 11e-9)
    with pytest.raises(ValueError, match="cycles"):
        large_signal_conductance(T_TEST, np.zeros_like(v), garbled, 2e-9, 11e-9)


def test_excess_noise_factor_against_the_large_signal_loss():
    from scipy.constants import Boltzmann, zero_Celsius

    from altank.pnoise import excess_noise_factor
    four_kt = 4 * Boltzmann * (27 + zero_Celsius)
    # 0.9 mS of excess over 4kT against 1.5 mS of large-signal loss is 0.6
    assert excess_noise_factor(four_kt * 3.4e-3, 3e-3, 0.5e-3, 27, reference=1.5e-3) \
        == pytest.approx(0.6)
    with pytest.raises(ValueError):
        excess_noise_factor(four_kt * 3.4e-3, 3e-3, 0.5e-3, 27, reference=0.0)


# resonance and Q from an AC sweep

def sweep_of(g_rest, f_r, capacitance, gm):
    freqs = np.linspace(2.0e9, 3.0e9, 21)
    omega, omega_r = 2 * math.pi * freqs, 2 * math.pi * f_r
    inductance = 1 / (omega_r ** 2 * capacitance)
    y_total = g_rest - gm / 2 + 1j * (omega * capacitance - 1 / (omega * inductance))
    y21 = np.full(len(freqs), 2 * gm + 0j)
    return freqs, y_total, y21, np.zeros(len(freqs), dtype=complex), inductance


def test_tank_resonance_by_hand():
    freqs, y_total, y21, y12, inductance = sweep_of(2e-3, 2.437e9, 1.5e-12, 10e-3)
    f_r, g = tank_resonance(freqs, y_total, y21, y12)
    assert f_r == pytest.approx(2.437e9, rel=1e-3)
    assert g == pytest.approx(2e-3, rel=1e-9)
    # Q = 1 / (w L G) = w C / G = 11.48
    assert tank_quality(f_r, g, inductance) == pytest.approx(11.485, rel=2e-3)


@pytest.mark.parametrize("how", ["none", "two", "nan", "short"])
def test_tank_resonance_rejects(how):
    freqs, y_total, y21, y12, _ = sweep_of(2e-3, 2.437e9, 1.5e-12, 10e-3)
    if how == "none":
        freqs, y_total, y21, y12 = freqs[:5], y_total[:5], y21[:5], y12[:5]
    elif how == "two":
        y_total = y_total.real + 1j * np.cos(np.linspace(0, 6 * math.pi, len(freqs)))
    elif how == "nan":
        y_total[7] = complex(math.nan, 0)
    elif how == "short":
        y21 = y21[:-1]
    with pytest.raises(ValueError):
        tank_resonance(freqs, y_total, y21, y12)


# tuning gain and the noise that vtune may carry

def test_tuning_gain_by_hand():
    freqs = {0.2: 2.30e9, 0.6: 2.50e9, 1.0: 2.56e9}
    assert tuning_gain(freqs) == pytest.approx(500e6)
    assert tuning_gain(dict(reversed(list(freqs.items())))) == pytest.approx(500e6)
    assert tuning_gain({0.2: 2.56e9, 1.0: 2.30e9}) == pytest.approx(325e6)
    with pytest.raises(ValueError):
        tuning_gain({0.2: 2.3e9})


def test_vtune_noise_density_by_hand():
    # -113 dBc/Hz at 1 MHz with 500 MHz/V: Sv = 2e12 x 0.2589 x 5.012e-12 / 2.5e17
    density = vtune_noise_density(500e6, -113, 1e6)
    assert density == pytest.approx(3.2217e-9, rel=1e-3)
    # the noise it allows adds exactly 1 dB
    added = 10 * math.log10(10 ** -11.3 + (500e6 * density) ** 2 / (2 * 1e12))
    assert added == pytest.approx(-112, abs=1e-6)
    assert vtune_noise_density(1000e6, -113, 1e6) == pytest.approx(density / 2)
    for args in ((0, -113, 1e6), (500e6, math.nan, 1e6), (500e6, -113, -1e6)):
        with pytest.raises(ValueError):
            vtune_noise_density(*args)


# channel search and the low-frequency terms

def test_secant_level_by_hand():
    # on a straight curve one step lands exactly
    line = {0.2: 2.30e9, 0.75: 2.52e9, 1.0: 2.62e9}
    assert secant_level(line, 2.4418e9) == pytest.approx(0.2 + 0.1418e9 / 0.4e9)
    # the two points nearest in frequency carry the step, even where both lie above
    curve = {0.2: 2.30e9, 0.6: 2.40e9, 0.7: 2.46e9, 0.8: 2.50e9}
    assert secant_level(curve, 2.43e9) == pytest.approx(0.65)
    assert secant_level(curve, 2.39e9) == pytest.approx(0.6 - 0.1 / 6)
    # a falling curve and the clip at the tune ends
    assert secant_level({0.2: 2.50e9, 1.0: 2.30e9}, 2.45e9) == pytest.approx(0.4)
    assert secant_level(curve, 2.60e9) == 1.0
    assert secant_level(curve, 2.10e9) == 0.2


def test_secant_level_converges_on_a_convex_curve():
    def curve(level):
        return 2.2e9 + 0.45e9 * level ** 2

    target = 2.4418e9
    levels = {0.2: curve(0.2), 0.75: curve(0.75), 1.0: curve(1.0)}
    for _ in range(3):
        level = secant_level(levels, target)
        levels[level] = curve(level)
    assert abs(curve(level) - target) < 5e6


def test_secant_level_rejects():
    with pytest.raises(ValueError, match="two"):
        secant_level({0.5: 2.4e9}, 2.44e9)
    with pytest.raises(ValueError, match="no secant"):
        secant_level({0.5: 2.4e9, 0.6: 2.4e9}, 2.44e9)
    with pytest.raises(ValueError):
        secant_level({0.5: math.nan, 0.6: 2.4e9}, 2.44e9)


def test_frequency_slope_by_hand():
    # 2.44 GHz less 4.7 MHz at 2.28 mA, 2.44 GHz plus 1.0 MHz at 2.75 mA
    slope = frequency_slope((2.28e-3, 2.4353e9), (2.75e-3, 2.4410e9))
    assert slope == pytest.approx(5.7e6 / 0.47e-3)
    assert frequency_slope((2.75e-3, 2.4410e9), (2.28e-3, 2.4353e9)) == pytest.approx(slope)
    with pytest.raises(ValueError):
        frequency_slope((1e-3, 2.4e9), (1e-3, 2.5e9))
    with pytest.raises(ValueError):
        frequency_slope((1e-3, math.inf), (2e-3, 2.5e9))


def test_fm_noise_by_hand():
    # 13 MHz/mA and 315 pA/rtHz: (13e9 x 315e-12 / 1e6)^2 / 2 = 8.385e-12
    assert fm_noise_dbc(13e9, 315e-12, 1e6) == pytest.approx(-110.765, abs=1e-3)
    assert fm_noise_dbc(-13e9, 315e-12, 1e6) == pytest.approx(-110.765, abs=1e-3)
    # twice the gain is 6 dB, ten times the offset 20 dB less
    assert fm_noise_dbc(26e9, 315e-12, 1e6) - fm_noise_dbc(13e9, 315e-12, 1e6) == \
        pytest.approx(20 * math.log10(2))
    assert fm_noise_dbc(13e9, 315e-12, 10e6) == pytest.approx(-130.765, abs=1e-3)
    # the same as the vtune allowance read backwards
    density = vtune_noise_density(500e6, -113, 1e6)
    added = 10 * math.log10(10 ** 0.1 - 1) - 113
    assert fm_noise_dbc(500e6, density, 1e6) == pytest.approx(added)
    for args in ((0, 315e-12, 1e6), (13e9, 0, 1e6), (13e9, 315e-12, 0), (math.nan, 1e-12, 1e6)):
        with pytest.raises(ValueError):
            fm_noise_dbc(*args)


def test_power_sum_by_hand():
    assert power_sum_dbc(-110, -110) == pytest.approx(-110 + 10 * math.log10(2))
    assert power_sum_dbc(-118.91, -113.06) == pytest.approx(-112.06, abs=5e-3)
    assert power_sum_dbc(-118.0) == pytest.approx(-118.0)
    assert power_sum_dbc(-100, -200) == pytest.approx(-100, abs=1e-9)
    with pytest.raises(ValueError):
        power_sum_dbc()
    with pytest.raises(ValueError):
        power_sum_dbc(-110, math.nan)


def test_closed_form_noise_factor_by_hand():
    # 2.4 mA, 351 ohm and 0.589 V: 4 I R / (pi V0) = 1.8211
    total, pair, tail = closed_form_noise_factor(2.4e-3, 351, 0.589, 1.0, 0.0, 27)
    assert pair == pytest.approx(1.8211, rel=1e-4)
    assert (tail, total) == (0.0, pytest.approx(2.8211, rel=1e-4))
    _, pair, _ = closed_form_noise_factor(2.4e-3, 351, 0.589, 2 / 3, 0.0, 27)
    assert pair == pytest.approx(1.2141, rel=1e-4)
    # a tail of 10 mS with gamma 1 makes 4kT x 10 mS: (4/9) 10 mS x 351 ohm = 1.56
    total, pair, tail = closed_form_noise_factor(2.4e-3, 351, 0.589, 1.0, FOUR_KT * 10e-3, 27)
    assert tail == pytest.approx(1.56, rel=1e-4)
    assert total == pytest.approx(1 + pair + tail)
    for args in ((0, 351, 0.589, 1.0, 0.0, 27), (2.4e-3, 351, 0.0, 1.0, 0.0, 27),
                 (2.4e-3, 351, 0.589, 0.0, 0.0, 27), (2.4e-3, 351, 0.589, 1.0, -1e-22, 27)):
        with pytest.raises(ValueError):
            closed_form_noise_factor(*args)


# ammeters on the pair

def test_probe_pair():
    text = CORE.read_text()
    pair, _, _ = pair_and_tail(text, "altank_core")
    probed = probe_pair(text, "altank_core", [device[0] for device in pair])
    devices = {device[0]: device[1:5] for device in mos_instances(probed, "altank_core")}
    assert devices["x1"] == ("tankn_pair", "tankp_pair", "xpair_tail", "vss")
    assert devices["x22"] == ("tankp_pair", "tankn_pair", "xpair_tail", "vss")
    before = {device[0]: device[1:5] for device in mos_instances(text, "altank_core")}
    for name, nets in devices.items():
        if name not in ("x1", "x22", "x29", "x97"):
            assert nets == before[name]
    # the other cell's X1 is not the pair
    assert mos_instances(probed, "other")[0][1:5] == ("tankp", "tankn", "vss", "vss")

    lines = [line.lower().split() for line in probed.splitlines()]
    ends = lines.index([".ends"])
    assert lines[ends - 2:ends] == [["vprobe_tankp", "tankp", "tankp_pair", "dc", "0"],
                                    ["vprobe_tankn", "tankn", "tankn_pair", "dc", "0"]]


def test_probe_pair_rejects():
    text = CORE.read_text()
    with pytest.raises(ValueError, match="not in"):
        probe_pair(text, "altank_core", ["x1", "x9999"])
    with pytest.raises(ValueError, match="no complete"):
        probe_pair(text, "nokit_core", ["x1"])
    with pytest.raises(ValueError, match="already"):
        probe_pair(text + "\n* tankp_pair\n", "altank_core", ["x1"])
