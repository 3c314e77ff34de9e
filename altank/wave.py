from pathlib import Path

import numpy as np

MIN_ROWS = 5


def read_wrdata(path, names=None):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays keyed by vector name. The first column
    (time or frequency) is always included. Anything short of a clean file
    raises ValueError, and a missing file raises FileNotFoundError.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0]
    if all(_is_number(field) for field in header):
        raise ValueError(f"{path}: no header line (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated names in header {header} "
                         "(complex vector or missing wr_singlescale)")
    if len(header) < 2:
        raise ValueError(f"{path}: no vectors besides {header[0]}")
    wanted = list(header[1:]) if names is None else list(names)
    missing = [name for name in wanted if name not in header]
    if missing:
        raise ValueError(f"{path}: header {header} lacks {missing}")

    rows = lines[1:]
    if len(rows) < MIN_ROWS:
        raise ValueError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} has {len(fields)} "
                             f"columns, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric field ({error})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: {header[0]} is not strictly increasing")

    columns = {name: data[:, index] for index, name in enumerate(header)}
    result = {header[0]: columns[header[0]]}
    result.update((name, columns[name]) for name in wanted)
    return result


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("NaN or infinite sample")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def rising_crossings(t, v):
    """Times where v rises through zero, interpolated between samples."""
    t, v = _check_trace(t, v)
    index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, start, stop, min_cycles=40, max_spread=0.05):
    """Frequency of v from its rising zero crossings within [start, stop].

    The mean period is taken over whole cycles from the first crossing to
    the last. Raises ValueError on fewer than min_cycles cycles, or when the
    spread of single periods exceeds max_spread of their mean.
    """
    if not start < stop:
        raise ValueError(f"empty window {start} to {stop}")
    crossings = rising_crossings(t, v)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    cycles = len(crossings) - 1
    if cycles < min_cycles:
        raise ValueError(f"{max(cycles, 0)} cycles in window, "
                         f"at least {min_cycles} needed")

    periods = np.diff(crossings)
    mean_period = (crossings[-1] - crossings[0]) / cycles
    spread = (periods.max() - periods.min()) / mean_period
    if spread > max_spread:
        raise ValueError(f"irregular crossings, period spread {spread:.1%}")
    return 1.0 / mean_period


def envelope(t, v):
    """Peak envelope of a differential oscillation.

    One point a half cycle: the largest |v| between successive zero
    crossings, placed at the time of that peak. Returns (t_env, env).
    """
    t, v = _check_trace(t, v)
    positive = v > 0
    edges = np.flatnonzero(positive[1:] != positive[:-1]) + 1
    if len(edges) < 2:
        raise ValueError("no complete half cycle")

    magnitude = np.abs(v)
    peaks = [first + int(np.argmax(magnitude[first:last]))
             for first, last in zip(edges[:-1], edges[1:])]
    return t[peaks], magnitude[peaks]


def final_swing(t_env, env, window=50e-9):
    """Mean of the envelope over the last window seconds of the record."""
    t_env = np.asarray(t_env, dtype=float)
    env = np.asarray(env, dtype=float)
    if len(t_env) == 0 or t_env[-1] - t_env[0] < window:
        raise ValueError(f"envelope shorter than the {window:g} s window")
    tail = env[t_env >= t_env[-1] - window]
    if len(tail) < 2:
        raise ValueError("fewer than two envelope points in the window")
    return float(np.mean(tail))


def t90(t_env, env, t_enable, final, fraction=0.9):
    """Time from t_enable until env reaches fraction * final for good.

    The crossing is the last upward one, interpolated between envelope
    points, so a swing that overshoots, dips and settles counts from its
    final rise. Raises ValueError if the envelope ends below the level or
    never starts below it after enable.
    """
    t_env = np.asarray(t_env, dtype=float)
    env = np.asarray(env, dtype=float)
    if not (final > 0 and 0 < fraction <= 1):
        raise ValueError(f"bad level: final {final}, fraction {fraction}")
    level = fraction * final
    if len(env) == 0 or env[-1] < level:
        raise ValueError(f"envelope never settles above {level:g}")
    below = np.flatnonzero(env < level)
    if len(below) == 0:
        raise ValueError(f"envelope is above {level:g} from its first point")

    i = below[-1]
    step = (level - env[i]) / (env[i + 1] - env[i])
    crossing = t_env[i] + step * (t_env[i + 1] - t_env[i])
    if crossing < t_enable:
        raise ValueError(f"envelope settled at {crossing:g} s, "
                         f"before enable at {t_enable:g} s")
    return crossing - t_enable


def peak_ripple(t, v, start, stop):
    """Largest deviation of v from its own mean within [start, stop]."""
    t, v = _check_trace(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < MIN_ROWS:
        raise ValueError(f"fewer than {MIN_ROWS} samples in {start} to {stop}")
    window = v[inside]
    return float(np.max(np.abs(window - np.mean(window))))


def peak_deviation(t, v, reference, t_from):
    """Largest deviation of v from reference, from t_from to the end."""
    t, v = _check_trace(t, v)
    if not np.isfinite(reference):
        raise ValueError("non-finite reference")
    after = t >= t_from
    if np.count_nonzero(after) < MIN_ROWS or t[0] >= t_from:
        raise ValueError(f"{t_from} is not inside the trace with {MIN_ROWS} samples after it")
    return float(np.max(np.abs(v[after] - reference)))
