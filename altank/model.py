import math

import numpy as np
from scipy.optimize import curve_fit, minimize_scalar


def phasor(t, v, freq, start, cycles):
    """Complex amplitude of v at freq over whole cycles from start.

    v(t) = Re(P exp(j w t)) + other harmonics gives P. The record is
    resampled on a uniform grid of 64 points a cycle, so an uneven
    simulator step does not bias the sum.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.diff(t) > 0):
        raise ValueError("t must rise strictly and match v")
    if not (freq > 0 and cycles >= 1):
        raise ValueError(f"bad frequency {freq} or cycle count {cycles}")
    stop = start + cycles / freq
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s outside the record")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("NaN or infinite sample")

    count = int(round(64 * cycles))
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, t, v)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * freq * grid))


def spiral_fit(freqs, admittance):
    """L, R and parallel C of a tank inductor from its AC admittance.

    The parallel C is the one that leaves the flattest inductance in the
    remaining branch over the band; L and R are that branch's means.
    """
    freqs = np.asarray(freqs, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freqs.shape != admittance.shape or len(freqs) < 3:
        raise ValueError("need three or more frequencies, one admittance each")
    if not np.all(np.isfinite(admittance)):
        raise ValueError("non-finite admittance")
    omega = 2 * math.pi * freqs

    def branch(c_par):
        return 1 / (admittance - 1j * omega * c_par)

    def spread(c_par):
        inductance = branch(c_par).imag / omega
        return float(np.std(inductance) / abs(np.mean(inductance)))

    c_top = float(np.max(np.abs(admittance)) / omega.min())
    c_par = minimize_scalar(spread, bounds=(0.0, c_top), method="bounded",
                            options={"xatol": 1e-18}).x
    z = branch(c_par)
    inductance = float(np.mean(z.imag / omega))
    resistance = float(np.mean(z.real))
    if not (resistance > 0 and np.all(z.imag > z.real)):
        raise ValueError(f"not an inductor of Q above 1: L {inductance:g}, R {resistance:g}")
    return inductance, resistance, float(c_par)


def cv_shape(v_gate, c_floor, step, v_mid, v_slope, step2, v_mid2, v_slope2):
    return (c_floor + 0.5 * step * (1 + np.tanh((v_gate - v_mid) / v_slope))
            + 0.5 * step2 * (1 + np.tanh((v_gate - v_mid2) / v_slope2)))


def cv_fit(v_gate, capacitance):
    """Fit two tanh steps to a differential C-V taken across the two varactor sides.

    The first step is the turn into inversion, the second the slower rise
    in strong inversion. Returns the floor of the differential curve and the
    steps, centres and slopes of one side, whose capacitance is twice the
    differential one because the two sides are in series across the tank.
    """
    v_gate = np.asarray(v_gate, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if v_gate.shape != capacitance.shape or len(v_gate) < 8:
        raise ValueError("need eight or more C-V points")
    if not (np.all(np.isfinite(capacitance)) and np.all(capacitance > 0)):
        raise ValueError("C-V has non-positive or non-finite points")
    order = np.argsort(v_gate)
    v_gate, capacitance = v_gate[order], capacitance[order]

    low, high = capacitance[0], capacitance[-1]
    if not high > low:
        raise ValueError("C-V does not rise with gate voltage")
    middle = v_gate[np.argmin(np.abs(capacitance - 0.5 * (low + high)))]
    guess = [low, 0.75 * (high - low), middle, 0.08, 0.25 * (high - low), middle + 0.25, 0.25]
    fitted, _ = curve_fit(cv_shape, v_gate, capacitance, p0=guess, maxfev=50000)
    floor, step, v_mid, v_slope, step2, v_mid2, v_slope2 = fitted
    if not (step > 0 and v_slope > 0 and step2 >= 0 and v_slope2 > 0):
        raise ValueError(f"C-V fit failed: {fitted}")
    residual = np.max(np.abs(cv_shape(v_gate, *fitted) - capacitance))
    return {"c_floor": float(floor), "cv_delta": float(2 * step), "cv_v0": float(v_mid),
            "cv_vs": float(v_slope), "cv_delta2": float(2 * step2), "cv_v02": float(v_mid2),
            "cv_vs2": float(v_slope2), "residual": float(residual)}


def varactor_first_harmonic(v_bias, amplitude, cv_min, cv_delta, cv_v0, cv_vs,
                            cv_delta2=0.0, cv_v02=0.8, cv_vs2=0.3, points=64):
    """Differential capacitance of the varactor pair at the fundamental.

    Each side's C-V is weighted by sin^2 over the cycle of a swing of half
    the differential amplitude about v_bias, and the two sides are in series.
    This is the model's own equation, in numpy.
    """
    theta = math.pi * (np.arange(points) + 0.5) / points
    v_gate = v_bias + 0.5 * amplitude * np.cos(theta)
    side = (cv_min + 0.5 * cv_delta * (1 + np.tanh((v_gate - cv_v0) / cv_vs))
            + 0.5 * cv_delta2 * (1 + np.tanh((v_gate - cv_v02) / cv_vs2)))
    return 0.5 * 2 * float(np.mean(side * np.sin(theta) ** 2))


def resonance(l_tank, r_series, capacitance):
    """Angular resonance of R + jwL against a capacitance, as in the model."""
    square = 1 / (l_tank * capacitance) - (r_series / l_tank) ** 2
    if not square > 0:
        raise ValueError("no resonance: the loss is past critical")
    return math.sqrt(square)


def tank_capacitance(l_tank, r_series, omega):
    """Capacitance that resonates with R + jwL at omega: the inverse of resonance."""
    if not omega > 0:
        raise ValueError("no frequency")
    return 1 / (l_tank * (omega ** 2 + (r_series / l_tank) ** 2))


def spiral_conductance(l_tank, r_series, omega):
    """Parallel conductance of R + jwL at omega."""
    return r_series / (r_series ** 2 + (omega * l_tank) ** 2)


def settled_swing(amplitudes, in_phase, capacitance, l_tank, r_series, c_par, reach=0.0):
    """Swing at which the core's fundamental current feeds the spiral's loss.

    in_phase is the fundamental current into the core in phase with each
    drive (negative where the core delivers power) and capacitance its
    fundamental capacitance there. Each drive's spiral loss is taken at the
    resonance of its own capacitance. The balance is interpolated between
    the two drives that bracket it, or found along the outer pair when it
    lies within reach (a share of their span) past the drives. Returns the
    swing, the capacitance and the net fundamental current at that swing.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    in_phase = np.asarray(in_phase, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if not (amplitudes.shape == in_phase.shape == capacitance.shape and len(amplitudes) >= 2):
        raise ValueError("need two or more drives, each with its current and capacitance")
    if not np.all(np.diff(amplitudes) > 0):
        raise ValueError("drive amplitudes must rise")

    supplied = [spiral_conductance(l_tank, r_series, resonance(l_tank, r_series, c + c_par)) * a
                for a, c in zip(amplitudes, capacitance)]
    excess = -in_phase - np.array(supplied)

    def at(index, share):
        amplitude = amplitudes[index] + share * (amplitudes[index + 1] - amplitudes[index])
        c = capacitance[index] + share * (capacitance[index + 1] - capacitance[index])
        current = -(in_phase[index] + share * (in_phase[index + 1] - in_phase[index]))
        return float(amplitude), float(c), float(current)

    for index in range(len(amplitudes) - 1):
        if excess[index] > 0 >= excess[index + 1]:
            return at(index, excess[index] / (excess[index] - excess[index + 1]))

    # past either end, along the last pair of drives, at most reach of their span
    for index, outside in ((0, lambda share: share < 0), (len(amplitudes) - 2, lambda share: share > 1)):
        step = excess[index] - excess[index + 1]
        if step > 0:
            share = excess[index] / step
            if outside(share) and -reach <= share <= 1 + reach:
                return at(index, share)
    raise ValueError(f"no drive brackets the settled swing: excess current {excess}")


def worst_error_pct(model, core):
    """Largest |model - core| / core in percent, with the key where it lies."""
    if not core or set(model) != set(core):
        raise ValueError("model and core must cover the same cases")
    errors = {key: 100 * abs(model[key] - core[key]) / core[key] for key in core}
    key = max(errors, key=errors.get)
    return errors[key], key


def conductance_table(v_gate, conductance, start, step, count):
    """Uniform table of a C-V sweep's conductance above its floor.

    The floor is the conductance at the lowest gate voltage, where the
    varactor is depleted; the rest of the core's loss holds it.
    """
    v_gate = np.asarray(v_gate, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if v_gate.shape != conductance.shape or len(v_gate) < 2:
        raise ValueError("need two or more points, one conductance each")
    if not np.all(np.isfinite(conductance)):
        raise ValueError("non-finite conductance")
    order = np.argsort(v_gate)
    v_gate, conductance = v_gate[order], conductance[order]
    grid = start + step * np.arange(count)
    if grid[0] < v_gate[0] - 1e-9 or grid[-1] > v_gate[-1] + 1e-9:
        raise ValueError(f"table {grid[0]:g} to {grid[-1]:g} V outside the sweep "
                         f"{v_gate[0]:g} to {v_gate[-1]:g} V")
    return np.interp(grid, v_gate, conductance) - conductance[0]


def swing_average(v_bias, amplitude, start, step, table, points=64):
    """Differential conductance of the varactor pair at the fundamental.

    The table is the pair's differential small-signal conductance against
    gate to channel voltage, linear between its points and held past its
    ends. It is weighted by sin^2 over the cycle of a swing of half the
    differential amplitude about v_bias, as a series loss carries the
    capacitor's current. This is the model's own equation, in numpy.
    """
    table = np.asarray(table, dtype=float)
    theta = math.pi * (np.arange(points) + 0.5) / points
    v_gate = v_bias + 0.5 * amplitude * np.cos(theta)
    grid = start + step * np.arange(len(table))
    return 2 * float(np.mean(np.interp(v_gate, grid, table) * np.sin(theta) ** 2))


def pair_capacitance(amplitude, start, step, table):
    """The pair's capacitance table at a swing, linear between its points.

    The end segments carry on past the table, as the model's do.
    """
    table = np.asarray(table, dtype=float)
    if len(table) < 2 or not step > 0:
        raise ValueError("need two or more points at a positive step")
    position = (amplitude - start) / step
    index = min(max(math.floor(position), 0), len(table) - 2)
    share = position - index
    return float(table[index] + share * (table[index + 1] - table[index]))


def tuning_gains(levels, freqs):
    """df/dvtune between neighbouring points, at the midpoints between their levels."""
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if levels.shape != freqs.shape or len(levels) < 2 or not np.all(np.diff(levels) > 0):
        raise ValueError("need two or more rising tune levels, one frequency each")
    return 0.5 * (levels[1:] + levels[:-1]), np.diff(freqs) / np.diff(levels)


def smallest_gain(levels, freqs):
    """Smallest df/dvtune between neighbouring points, with the level where it lies."""
    middles, gains = tuning_gains(levels, freqs)
    index = int(np.argmin(gains))
    return float(gains[index]), float(middles[index])
