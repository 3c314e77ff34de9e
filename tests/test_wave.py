import math
from pathlib import Path

import numpy as np
import pytest

from altank import (envelope, final_swing, frequency, peak_deviation, peak_ripple,
                    read_wrdata, t90)

CASES = Path(__file__).parent / "cases"
SINE = CASES / "sine_wrdata.dat"
F0 = 2.4418e9


def sine(f0=F0, amplitude=0.5, stop=40e-9, step=4e-12):
    t = np.arange(0, stop, step)
    return t, amplitude * np.sin(2 * np.pi * f0 * t)


def write_variant(tmp_path, lines):
    path = tmp_path / "variant.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


# reader on a real ngspice file

def test_read_real_file():
    data = read_wrdata(SINE)
    assert list(data) == ["time", "vdiff", "v(p)"]
    assert len(data["time"]) == 1008
    assert data["time"][-1] == pytest.approx(20e-9)
    assert data["vdiff"] == pytest.approx(2 * data["v(p)"], abs=1e-8)
    assert np.max(data["vdiff"]) == pytest.approx(1.0, abs=1e-6)


def test_read_selected_names():
    data = read_wrdata(SINE, names=["v(p)"])
    assert list(data) == ["time", "v(p)"]


def test_frequency_of_real_file():
    data = read_wrdata(SINE)
    f = frequency(data["time"], data["vdiff"], 0, 20e-9)
    assert f == pytest.approx(F0, rel=5e-4)


# reader rejects missing or garbled input

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.dat")


def test_missing_name():
    with pytest.raises(ValueError, match="lacks"):
        read_wrdata(SINE, names=["v(n)"])


def garble(lines, how):
    body = list(lines)
    if how == "empty":
        return []
    if how == "header only":
        return body[:1]
    if how == "few rows":
        return body[:4]
    if how == "no header":
        return body[1:]
    if how == "short row":
        body[100] = " ".join(body[100].split()[:2])
    elif how == "long row":
        body[100] += " 1.0"
    elif how == "text":
        body[100] = body[100].replace(body[100].split()[1], "abc")
    elif how == "nan":
        body[100] = body[100].replace(body[100].split()[1], "nan")
    elif how == "inf":
        body[100] = body[100].replace(body[100].split()[2], "inf")
    elif how == "time reversed":
        body[100], body[101] = body[101], body[100]
    elif how == "time repeated":
        body[101] = body[100]
    elif how == "duplicate names":
        body[0] = body[0].replace("v(p)", "vdiff")
    return body


@pytest.mark.parametrize("how", [
    "empty", "header only", "few rows", "no header", "short row", "long row",
    "text", "nan", "inf", "time reversed", "time repeated", "duplicate names",
])
def test_garbled_file(tmp_path, how):
    lines = SINE.read_text().splitlines()
    with pytest.raises(ValueError):
        read_wrdata(write_variant(tmp_path, garble(lines, how)))


def test_blank_file(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(write_variant(tmp_path, ["", "  "]))


# frequency from zero crossings

def test_frequency_known_sine():
    t, v = sine()
    f = frequency(t, v, 5e-9, 40e-9)
    assert abs(f / F0 - 1) < 5e-4


def test_frequency_window():
    t = np.arange(0, 60e-9, 4e-12)
    f_step = np.where(t < 30e-9, 2.40e9, 2.48e9)
    phase = 2 * np.pi * np.cumsum(f_step) * 4e-12
    v = 0.4 * np.sin(phase)
    assert frequency(t, v, 0, 29e-9) == pytest.approx(2.40e9, rel=5e-4)
    assert frequency(t, v, 31e-9, 60e-9) == pytest.approx(2.48e9, rel=5e-4)


# Two oscillations 100 kHz (41 ppm) apart must read 100 kHz apart within 1 kHz,
# as the phase-noise bench reads them (up to 4 ps steps, 8 to 26 ns). The
# bench divides such differences by tail steps of about 0.47 mA, where 1 kHz
# is 0.002 MHz/mA, far below any gain whose FM term nears the estimate.
DIFFERENCE = 100e3
DIFFERENCE_TOLERANCE = 1e3


def test_frequency_resolves_100khz():
    t = np.arange(0, 26e-9, 4e-12)
    for phase in np.linspace(0, 2 * np.pi, 7, endpoint=False):
        low = frequency(t, np.sin(2 * np.pi * 2.44e9 * t + phase), 8e-9, 26e-9)
        high = frequency(t, np.sin(2 * np.pi * (2.44e9 + DIFFERENCE) * t + 2 * phase),
                         8e-9, 26e-9)
        assert abs(high - low - DIFFERENCE) < DIFFERENCE_TOLERANCE


def test_frequency_resolves_100khz_on_uneven_steps():
    # steps of 1 to 4 ps as the simulator's own, and a tank wave with harmonics
    rng = np.random.default_rng(7)
    for _ in range(10):
        t = np.cumsum(np.concatenate([[0], rng.uniform(1e-12, 4e-12, 20000)]))
        t = t[t <= 26e-9]
        waves = []
        for f in (2.44e9, 2.44e9 + DIFFERENCE):
            x = 2 * np.pi * f * t + rng.uniform(0, 2 * np.pi)
            waves.append(0.7 * (np.sin(x) + 0.05 * np.cos(2 * x + 0.3) + 0.1 * np.sin(3 * x)))
        low, high = (frequency(t, v, 8e-9, 26e-9) for v in waves)
        assert abs(high - low - DIFFERENCE) < DIFFERENCE_TOLERANCE


def test_frequency_too_few_cycles():
    t, v = sine()
    with pytest.raises(ValueError, match="cycles"):
        frequency(t, v, 0, 10e-9)


def test_frequency_noise():
    rng = np.random.default_rng(1)
    t = np.arange(0, 40e-9, 4e-12)
    with pytest.raises(ValueError):
        frequency(t, rng.normal(0, 0.1, len(t)), 0, 40e-9)


def test_frequency_dropout():
    t, v = sine()
    v[(t > 20e-9) & (t < 21e-9)] = 0.3
    with pytest.raises(ValueError, match="irregular"):
        frequency(t, v, 0, 40e-9)


def test_frequency_flat():
    t = np.arange(0, 40e-9, 4e-12)
    with pytest.raises(ValueError, match="cycles"):
        frequency(t, np.full(len(t), 1e-3), 0, 40e-9)


def test_frequency_bad_samples():
    t, v = sine()
    v[500] = np.nan
    with pytest.raises(ValueError):
        frequency(t, v, 0, 40e-9)
    with pytest.raises(ValueError):
        frequency(t[::-1], v, 0, 40e-9)


# envelope and final swing

def test_envelope_of_steady_sine():
    t, v = sine(amplitude=0.7, stop=20e-9)
    t_env, env = envelope(t, -v)
    assert env == pytest.approx(np.full(len(env), 0.7), rel=1e-3)
    half_cycles = 2 * F0 * 20e-9
    assert len(env) in (math.floor(half_cycles) - 1, math.floor(half_cycles))
    peaks = (np.arange(len(env)) + 1.5) / (2 * F0)
    assert t_env == pytest.approx(peaks, abs=4e-12)


def test_envelope_needs_crossings():
    t = np.arange(0, 1e-9, 4e-12)
    with pytest.raises(ValueError):
        envelope(t, np.ones(len(t)))


def test_final_swing_window():
    t_env = np.arange(0, 300e-9, 0.2e-9)
    env = np.where(t_env < t_env[-1] - 50e-9, 1.0, 0.8)
    assert final_swing(t_env, env) == pytest.approx(0.8)
    assert final_swing(t_env, env, window=100e-9) == pytest.approx(0.9, abs=0.005)


def test_final_swing_short_record():
    t_env = np.arange(0, 30e-9, 0.2e-9)
    with pytest.raises(ValueError):
        final_swing(t_env, np.ones(len(t_env)))


# start-up time

def growing(t_enable, t_start, tau, amplitude=0.5, stop=400e-9):
    t, carrier = sine(amplitude=amplitude, stop=stop)
    grow = np.where(t > t_start, 1 - np.exp(-(t - t_start) / tau), 0.0)
    return t, carrier * grow + 1e-6 * np.sin(2 * np.pi * F0 * t) * (t > t_enable)


def test_t90_known_envelope():
    tau = 20e-9
    t, v = growing(t_enable=30e-9, t_start=30e-9, tau=tau)
    t_env, env = envelope(t, v)
    final = final_swing(t_env, env)
    assert final == pytest.approx(0.5, rel=1e-3)
    expected = tau * math.log(10)
    assert t90(t_env, env, 30e-9, final) == pytest.approx(expected, abs=0.2e-9)


def test_t90_counts_from_enable():
    # growth starts 15 ns after enable, so a start-up time taken from the
    # envelope's own start, or with enable and crossing swapped, is wrong
    tau = 20e-9
    t, v = growing(t_enable=10e-9, t_start=25e-9, tau=tau)
    t_env, env = envelope(t, v)
    result = t90(t_env, env, 10e-9, final_swing(t_env, env))
    assert result == pytest.approx(15e-9 + tau * math.log(10), abs=0.2e-9)


def test_t90_last_upward_crossing():
    t, carrier = sine(amplitude=1.0, stop=300e-9)
    knots_t = [0, 40e-9, 60e-9, 80e-9, 300e-9]
    knots_a = [0, 1.0, 0.8, 1.0, 1.0]
    t_env, env = envelope(t, carrier * np.interp(t, knots_t, knots_a))
    final = final_swing(t_env, env)
    assert final == pytest.approx(1.0, rel=1e-3)
    assert t90(t_env, env, 0, final) == pytest.approx(70e-9, abs=0.2e-9)


def test_t90_on_envelope_points():
    t_env = np.array([0, 10, 20, 30, 40, 50, 60, 70]) * 1e-9
    env = np.array([0.0, 0.5, 0.95, 0.85, 0.8, 0.95, 1.0, 1.0])
    assert t90(t_env, env, 5e-9, 1.0) == pytest.approx(125e-9 / 3, abs=1e-12)


def test_t90_never_settles():
    tau = 20e-9
    t, v = growing(t_enable=30e-9, t_start=30e-9, tau=tau)
    t_env, env = envelope(t, v)
    with pytest.raises(ValueError):
        t90(t_env, env, 30e-9, 2 * final_swing(t_env, env))


def test_t90_decaying():
    t_env = np.linspace(0, 100e-9, 50)
    env = np.concatenate([np.linspace(0, 1, 25), np.linspace(1, 0.5, 25)])
    with pytest.raises(ValueError):
        t90(t_env, env, 0, 1.0)


def test_t90_before_enable():
    t_env = np.linspace(0, 100e-9, 50)
    env = np.clip(t_env / 20e-9, 0, 1)
    with pytest.raises(ValueError):
        t90(t_env, env, 50e-9, 1.0)


def test_peak_ripple_known_sine():
    t = np.linspace(0, 100e-9, 20001)
    v = 0.6 + 0.008 * np.sin(2 * np.pi * 4.88e9 * t)
    assert peak_ripple(t, v, 20e-9, 80e-9) == pytest.approx(0.008, rel=0.01)


def test_peak_ripple_ignores_offset_and_outside():
    t = np.linspace(0, 100e-9, 20001)
    v = 1.0 + 0.003 * np.sin(2 * np.pi * 4.88e9 * t)
    v[t < 10e-9] += 0.2
    assert peak_ripple(t, v, 20e-9, 80e-9) == pytest.approx(0.003, rel=0.01)
    assert peak_ripple(t, v, 0, 80e-9) > 0.15


def test_peak_ripple_empty_window():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        peak_ripple(t, np.zeros_like(t), 200e-9, 300e-9)


# deviation of the vdd pin after enable

def test_peak_deviation_known_dip():
    t = np.linspace(0, 100e-9, 20001)
    v = np.full_like(t, 1.2)
    v[t >= 1e-9] -= 0.0007
    v += np.where((t > 5e-9) & (t < 6e-9), -0.004, 0.0)
    assert peak_deviation(t, v, 1.2, 1e-9) == pytest.approx(0.0047, rel=1e-6)


def test_peak_deviation_sign_and_window():
    t = np.linspace(0, 100e-9, 20001)
    rise = 1.2 + np.where(t > 50e-9, 0.003, 0.0)
    dip = 1.2 - np.where(t > 50e-9, 0.005, 0.0)
    assert peak_deviation(t, rise, 1.2, 1e-9) == pytest.approx(0.003, rel=1e-6)
    assert peak_deviation(t, dip, 1.2, 1e-9) == pytest.approx(0.005, rel=1e-6)
    # a kick before t_from is left out
    kick = np.where(t < 0.5e-9, 1.26, 1.2)
    assert peak_deviation(t, kick, 1.2, 1e-9) == pytest.approx(0.0, abs=1e-12)
    assert peak_deviation(t, kick, 1.2, 0.1e-9) == pytest.approx(0.06, rel=1e-6)


def test_peak_deviation_window_outside_trace():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        peak_deviation(t, np.zeros_like(t), 0.0, 99.5e-9)
    with pytest.raises(ValueError):
        peak_deviation(t[10:], np.zeros_like(t[10:]), 0.0, 1e-9)


def test_peak_deviation_garbled_input():
    t = np.linspace(0, 100e-9, 101)
    v = np.zeros_like(t)
    v[40] = np.nan
    with pytest.raises(ValueError):
        peak_deviation(t, v, 0.0, 10e-9)
    with pytest.raises(ValueError):
        peak_deviation(t[::-1], np.zeros_like(t), 0.0, 10e-9)
    with pytest.raises(ValueError):
        peak_deviation(t, np.zeros_like(t), float("nan"), 10e-9)
