import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import post_startup  # noqa: E402
import post_toggle  # noqa: E402

F0 = 1e9
STEP = 25e-12
SETTLED = 0.5
TAU = 2e-9
T_DOWN = 30e-9


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def enable(t, t_down, off, vdd=1.2):
    """en falling at t_down and rising off later, with 100 ps edges."""
    return np.interp(t, [0, t_down, t_down + 0.1e-9, t_down + off, t_down + off + 0.1e-9, 1],
                     [vdd, vdd, 0, 0, vdd, vdd])


def toggle_record(path, off_ns, seed=1e-4, stop=None):
    """Settled sine that decays while en is low and regrows from seed after it."""
    off = off_ns * 1e-9
    t_rise = T_DOWN + 0.05e-9 + off
    stop = stop or t_rise + 120e-9
    t = np.arange(0, stop, STEP)
    amplitude = np.full_like(t, SETTLED)
    low = (t >= T_DOWN) & (t < t_rise)
    amplitude[low] = SETTLED * np.exp(-(t[low] - T_DOWN) / 1e-9)
    after = t >= t_rise
    amplitude[after] = SETTLED * np.minimum(1, seed * np.exp((t[after] - t_rise) / TAU))
    vdiff = amplitude * np.sin(2 * np.pi * F0 * t + 0.3)
    columns = {"time": t, "vdiff": vdiff, "v(en)": enable(t, T_DOWN, off),
               "v(xdut.xblocks.vbt)": np.full_like(t, 0.5)}
    return write(path, columns), t_rise


def test_edges_of_one_power_down():
    t = np.arange(0, 100e-9, STEP)
    falls, rises = post_toggle.edges(t, enable(t, T_DOWN, 20e-9))
    assert falls == pytest.approx([T_DOWN + 0.05e-9], abs=1e-13)
    assert rises == pytest.approx([T_DOWN + 20.05e-9], abs=1e-13)


def test_toggle_t90_after_re_enable(tmp_path, capsys):
    path, _ = toggle_record(tmp_path / "toggle_off20.dat", 20)
    result, reason = post_toggle.toggle_case(path, 20, SETTLED)
    assert reason is None
    assert result == pytest.approx(TAU * math.log(0.9 / 1e-4), abs=0.3e-9)
    assert "vbt_reenable_off20_mv = 500.0" in capsys.readouterr().out


def test_toggle_without_90_percent_gives_no_figure(tmp_path):
    path, _ = toggle_record(tmp_path / "toggle_off5.dat", 5, seed=1e-20, stop=100e-9)
    result, reason = post_toggle.toggle_case(path, 5, SETTLED)
    assert result is None
    assert "not reached 90%" in reason


def test_toggle_rejects_a_wrong_power_down(tmp_path):
    path, _ = toggle_record(tmp_path / "toggle_off20.dat", 20)
    with pytest.raises(ValueError, match="not 50 ns"):
        post_toggle.toggle_case(path, 50, SETTLED)


def test_settled_run_reads_its_own_file(tmp_path):
    t = np.arange(0, 80e-9, STEP)
    write(tmp_path / "bench_settled.dat", {"time": t, "vdiff": 0.4 * np.sin(2 * np.pi * F0 * t + 0.3)})
    data, final = post_startup.settled_run(tmp_path, "bench")
    assert final == pytest.approx(0.4, rel=1e-3)
    assert list(data) == ["time", "vdiff"]


def test_settle_time_against_a_given_final():
    t = np.arange(0, 160e-9, 0.1e-9)
    x = 0.5 * (1 - np.exp(-t / 10e-9))
    expected = 10e-9 * math.log(100) - 1e-9
    assert post_startup.settle_time(t, x, 1e-9, 0.5, 0.01) == pytest.approx(expected, abs=0.2e-9)
    # against a final 2% higher the trace never comes within 1%
    with pytest.raises(ValueError, match="not settled"):
        post_startup.settle_time(t, x, 1e-9, 0.51, 0.01)
