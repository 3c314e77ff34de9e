import math
from collections import deque
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius

from .wave import rising_crossings

SUPPLIES = ("vss", "vdd")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def read_print(path):
    """Values from an ngspice print redirected to a file, as (name, value) pairs.

    Every non-empty line must read "name = number" or "name = real,imag";
    the second becomes a complex number. Names may hold spaces, as ngspice's
    noise components do. NaN, infinite and unparsed lines raise ValueError.
    """
    path = Path(path)
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.rpartition(" = ")
        if not equals or not name.strip():
            raise ValueError(f"{path}: line {number} is not 'name = value': {line!r}")
        try:
            parts = [float(part) for part in text.split(",")]
        except ValueError:
            raise ValueError(f"{path}: line {number} has no number: {line!r}") from None
        if len(parts) not in (1, 2) or not all(math.isfinite(part) for part in parts):
            raise ValueError(f"{path}: line {number} is not a finite value: {line!r}")
        value = parts[0] if len(parts) == 1 else complex(*parts)
        entries.append((name.strip(), value))
    if not entries:
        raise ValueError(f"{path}: no values")
    return entries


def print_values(path, names):
    """The named values of an ngspice print file, as a dict; each must appear once."""
    entries = read_print(path)
    found = [name for name, _ in entries]
    result = {}
    for name in names:
        count = found.count(name)
        if count != 1:
            raise ValueError(f"{path}: {name} appears {count} times")
        result[name] = dict(entries)[name]
    return result


def noise_summary(path, tolerance=1e-3):
    """Per-device noise from 'print all' after an ngspice noise run with a summary.

    Returns (devices, onoise, inoise): the output noise density of each
    device in V^2/Hz keyed by device name, the total output density in
    V^2/Hz and the input-referred density (A^2/Hz for a current source
    input). A device's total is the vector onoise_NAME, and its generators
    are onoise_NAME_... . The device totals must add up to the total.
    """
    entries = read_print(path)
    values = {}
    for name, value in entries:
        if isinstance(value, complex) or value < 0:
            raise ValueError(f"{path}: {name} = {value} is not a noise spectrum")
        values.setdefault(name, []).append(value)
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if len(values.get(name, [])) != 1:
            raise ValueError(f"{path}: {name} is missing or repeated")
    onoise = values.pop("onoise_spectrum")[0] ** 2
    inoise = values.pop("inoise_spectrum")[0] ** 2
    if not onoise > 0:
        raise ValueError(f"{path}: no output noise")

    names = [name for name in values if name.startswith("onoise_")]
    totals = [name for name in names
              if not any(name.startswith(other + "_") for other in names if other != name)]
    devices = {}
    for name in totals:
        if len(values[name]) != 1:
            raise ValueError(f"{path}: device total {name} is repeated")
        devices[name[len("onoise_"):]] = values[name][0] ** 2
    summed = sum(devices.values())
    if abs(summed - onoise) > tolerance * onoise:
        raise ValueError(f"{path}: device totals add to {summed:g} V^2/Hz, "
                         f"the total is {onoise:g}")
    return devices, onoise, inoise


def port_noise(devices, onoise, inoise, instances):
    """Input-referred noise density of the devices inside the named instances.

    instances are flattened paths such as "xdut.x1": a device counts when
    its name, after the device letter, starts with the path and a dot.
    Each path must hold at least one device.
    """
    gain = inoise / onoise
    total = 0.0
    for path in instances:
        prefix = path.lower() + "."
        inside = [name for name in devices if name.partition(".")[2].startswith(prefix)]
        if not inside:
            raise ValueError(f"no noise from a device in {path}")
        total += sum(devices[name] for name in inside)
    return total * gain


def tank_conductance(y_total, y21, y12):
    """Differential loss conductance of the tank without the pair's cross-coupling.

    y_total is the tank's differential admittance with the pair in it; y21
    and y12 are the forward and reverse transadmittances of the pair,
    summed over both halves. The cross terms enter the differential
    admittance as -(y21 + y12)/4, so adding that back leaves every loss,
    the pair's own output and input conductance (y22, y11) included.
    """
    conductance = y_total.real + (y21 + y12).real / 4
    if not conductance > 0:
        raise ValueError(f"tank conductance {conductance:g} S is not positive")
    return conductance


def pair_self_conductance(y11, y22):
    """The pair's own share of the tank loss, from y11 and y22 summed over both halves."""
    return (y11 + y22).real / 4


def series_loss(conductance, f0_hz, inductance):
    """Equivalent series loss Rs = (w0 L)^2 G of a tank with parallel loss G."""
    for name, value in (("conductance", conductance), ("f0_hz", f0_hz),
                        ("inductance", inductance)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, not {value}")
    return (2 * math.pi * f0_hz * inductance) ** 2 * conductance


def inductance(impedance, f_hz):
    """Inductance from a reactance measured at f_hz."""
    value = impedance.imag / (2 * math.pi * f_hz)
    if not value > 0:
        raise ValueError(f"reactance {impedance.imag:g} ohm is not inductive")
    return value


def noise_factor(active_density, conductance, temp_c):
    """F = active noise current density / 4kT G of the tank's loss."""
    temperature = temp_c + zero_Celsius
    if not (conductance > 0 and temperature > 0):
        raise ValueError(f"bad conductance {conductance} or temperature {temp_c}")
    if not (math.isfinite(active_density) and active_density >= 0):
        raise ValueError(f"bad noise density {active_density}")
    return active_density / (4 * Boltzmann * temperature * conductance)


def commutated_tail_factor(tail_density, conductance, temp_c):
    """Noise factor of the tail's own current noise, commutated by a switching pair.

    The pair steers the tail current to one side and then the other, so the
    tank's differential port sees the tail noise times half a square wave.
    Its fundamental, (2/pi) cos(w0 t), moves the tail's band about 2 f0 to
    f0 with 1/pi^2 of its density (the band about dc gives amplitude noise
    only). tail_density is the tail's drain noise density at 2 f0 in A^2/Hz.
    """
    return noise_factor(tail_density, conductance, temp_c) / math.pi ** 2


def excess_noise_factor(rest_density, conductance, pair_conductance, temp_c, reference=None):
    """Noise factor of what the tank's other devices make beyond thermal noise.

    rest_density is the port noise of every device but the pair and tail,
    which is 4kT (G - G_pair) for passive losses. What lies above that
    (channel noise of a varactor near threshold, say) counts as active noise;
    none is counted below it. The factor is taken against reference, the
    loss that Rs is drawn from, where that is not the small-signal G.
    """
    thermal = conductance - pair_conductance
    if not thermal > 0:
        raise ValueError(f"no loss besides the pair's: {conductance:g}, {pair_conductance:g}")
    excess = noise_factor(rest_density, conductance, temp_c) - thermal / conductance
    if reference is None:
        return max(excess, 0.0)
    if not (math.isfinite(reference) and reference > 0):
        raise ValueError(f"reference conductance {reference} is not positive")
    return max(excess, 0.0) * conductance / reference


def settled_swing(t_env, env, start, stop, tolerance=0.01):
    """Mean envelope within [start, stop], checked to be settled.

    The means of the two halves of the window must agree within tolerance
    of the whole mean, else ValueError.
    """
    t_env = np.asarray(t_env, dtype=float)
    env = np.asarray(env, dtype=float)
    middle = (start + stop) / 2
    first = env[(t_env >= start) & (t_env < middle)]
    second = env[(t_env >= middle) & (t_env <= stop)]
    if len(first) < 4 or len(second) < 4:
        raise ValueError(f"too few envelope points in {start:g} to {stop:g} s")
    mean = float(np.mean(np.concatenate([first, second])))
    drift = abs(np.mean(second) - np.mean(first))
    if not mean > 0 or drift > tolerance * mean:
        raise ValueError(f"swing not settled: halves {np.mean(first):.4g} "
                         f"and {np.mean(second):.4g} V")
    return mean


def cycle_window(t, v, start, stop, min_cycles=10):
    """First and last rising zero crossings of v within [start, stop].

    Averages and fundamentals taken between them span whole cycles. Raises
    ValueError on fewer than min_cycles cycles.
    """
    crossings = rising_crossings(t, v)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) - 1 < min_cycles:
        raise ValueError(f"{max(len(crossings) - 1, 0)} cycles in {start:g} to {stop:g} s, "
                         f"at least {min_cycles} needed")
    return float(crossings[0]), float(crossings[-1]), len(crossings) - 1


def _window_integral(t, x, begin, end, weight=None):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.ndim != 1:
        raise ValueError("t and x must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("NaN or infinite sample")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time is not strictly increasing")
    if not t[0] <= begin < end <= t[-1]:
        raise ValueError(f"window {begin:g} to {end:g} s is not inside the record")
    inside = (t > begin) & (t < end)
    times = np.concatenate([[begin], t[inside], [end]])
    values = np.concatenate([[np.interp(begin, t, x)], x[inside], [np.interp(end, t, x)]])
    if weight is not None:
        values = values * weight(times)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def cycle_average(t, x, begin, end):
    """Time average of x over [begin, end], ends interpolated."""
    return float(_window_integral(t, x, begin, end) / (end - begin))


def fundamental(t, x, begin, end, cycles):
    """Complex peak amplitude of the fundamental of x over whole cycles.

    [begin, end] holds exactly cycles periods. A cosine of amplitude a gives
    a, a sine gives -1j a.
    """
    omega = 2 * math.pi * cycles / (end - begin)
    real = _window_integral(t, x, begin, end, lambda times: np.cos(omega * times))
    imag = _window_integral(t, x, begin, end, lambda times: -np.sin(omega * times))
    return complex(real, imag) * 2 / (end - begin)


def large_signal_conductance(t, v, i, start, stop, min_cycles=10):
    """Tank loss conductance at the settled swing, from the pair's current.

    v is the differential tank voltage and i the differential current that
    the pair drives into the tank, half the difference of the currents it
    draws from the two sides. In steady state the pair's fundamental current
    is the loss current of the rest of the tank, so G = Re(I1 V1*) / |V1|^2.
    The window is cut to whole cycles of v.
    """
    begin, end, cycles = cycle_window(t, v, start, stop, min_cycles)
    v1 = fundamental(t, v, begin, end, cycles)
    i1 = fundamental(t, i, begin, end, cycles)
    conductance = (i1 * v1.conjugate()).real / abs(v1) ** 2
    if not conductance > 0:
        raise ValueError(f"the pair's fundamental current gives {conductance:g} S, "
                         "not a loss")
    return conductance


def tank_resonance(freqs, y_total, y21, y12):
    """Resonance and tank conductance from an AC sweep of the tank.

    The resonance is where the susceptance of y_total (the tank with the
    pair in it) rises through zero, interpolated between sweep points; there
    must be exactly one. The admittances are interpolated to it and the
    pair's cross-coupling is taken out as in tank_conductance. Returns
    (f_r, G_tank).
    """
    freqs = np.asarray(freqs, dtype=float)
    values = [np.asarray(y, dtype=complex) for y in (y_total, y21, y12)]
    if any(y.shape != freqs.shape for y in values) or freqs.ndim != 1 or len(freqs) < 2:
        raise ValueError("the sweep's vectors differ in length or are too short")
    if not (np.all(np.isfinite(freqs)) and all(np.all(np.isfinite(y)) for y in values)):
        raise ValueError("NaN or infinite value in the sweep")
    if not np.all(np.diff(freqs) > 0):
        raise ValueError("frequency is not strictly increasing")
    susceptance = values[0].imag
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    falling = np.flatnonzero((susceptance[:-1] >= 0) & (susceptance[1:] < 0))
    if len(rising) != 1 or len(falling):
        raise ValueError(f"{len(rising)} resonances and {len(falling)} antiresonances "
                         f"in {freqs[0]:g} to {freqs[-1]:g} Hz, one resonance needed")
    index = rising[0]
    share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    at = [y[index] + share * (y[index + 1] - y[index]) for y in values]
    f_r = freqs[index] + share * (freqs[index + 1] - freqs[index])
    return float(f_r), tank_conductance(*at)


def tank_quality(f_hz, conductance, inductance):
    """Q = 1 / (w L G) of a tank with parallel loss G."""
    return 1 / (2 * math.pi * f_hz * inductance * conductance)


def tuning_gain(freqs_by_level):
    """Steepest chord of frequency against vtune, in Hz/V.

    freqs_by_level maps tune levels in V to frequencies in Hz at one code.
    The magnitude is returned, so the sign of the varactor's slope does not
    matter.
    """
    levels = sorted(freqs_by_level)
    if len(levels) < 2:
        raise ValueError("a tuning gain needs at least two tune levels")
    slopes = [abs(freqs_by_level[high] - freqs_by_level[low]) / (high - low)
              for low, high in zip(levels[:-1], levels[1:])]
    if not all(math.isfinite(slope) for slope in slopes):
        raise ValueError(f"bad frequencies {freqs_by_level}")
    return max(slopes)


def vtune_noise_density(gain_hz_per_v, pn_dbc, offset_hz, added_db=1.0):
    """Noise density on vtune, in V/sqrt(Hz), that adds added_db to pn_dbc.

    Noise of one-sided density Sv on vtune gives L = Kv^2 Sv / (2 df^2).
    Adding added_db to L asks for (10^(added_db/10) - 1) L of it. With the
    pushing in place of Kv the same holds for the supply.
    """
    for name, value in (("gain_hz_per_v", gain_hz_per_v), ("offset_hz", offset_hz),
                        ("added_db", added_db)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, not {value}")
    if not math.isfinite(pn_dbc):
        raise ValueError(f"phase noise {pn_dbc} is not finite")
    allowed = (10 ** (added_db / 10) - 1) * 10 ** (pn_dbc / 10)
    return math.sqrt(2 * offset_hz ** 2 * allowed / gain_hz_per_v ** 2)


def secant_level(freqs_by_level, target, low=0.2, high=1.0):
    """Next tune level towards target, on the secant through the two levels
    whose frequencies lie nearest it, clipped to [low, high]."""
    levels = sorted(freqs_by_level, key=lambda level: abs(freqs_by_level[level] - target))
    if len(levels) < 2:
        raise ValueError("a secant needs at least two tune levels")
    first, second = levels[:2]
    f_first, f_second = freqs_by_level[first], freqs_by_level[second]
    if not (math.isfinite(f_first) and math.isfinite(f_second)) or f_first == f_second:
        raise ValueError(f"no secant through {first} V and {second} V: "
                         f"{f_first:g} and {f_second:g} Hz")
    level = first + (target - f_first) * (second - first) / (f_second - f_first)
    return min(high, max(low, level))


def frequency_slope(low, high):
    """Slope of frequency against another quantity from two (x, f) points, in Hz per unit of x."""
    (x_low, f_low), (x_high, f_high) = low, high
    if not all(math.isfinite(value) for value in (x_low, f_low, x_high, f_high)):
        raise ValueError("non-finite point")
    if x_low == x_high:
        raise ValueError(f"both points at {x_low}")
    return (f_high - f_low) / (x_high - x_low)


def fm_noise_dbc(gain, density, offset_hz):
    """Phase noise in dBc/Hz of narrowband FM from noise on an input.

    gain is the frequency's sensitivity to the input (Hz per unit) and
    density the input's one-sided noise density (unit/sqrt(Hz)) at
    offset_hz: L = 10 log10((K i_n / f_m)^2 / 2).
    """
    for name, value in (("gain", gain), ("density", density), ("offset_hz", offset_hz)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {value}")
    if not (density > 0 and offset_hz > 0 and gain != 0):
        raise ValueError(f"no FM term from gain {gain}, density {density}, offset {offset_hz}")
    return 10 * math.log10((gain * density / offset_hz) ** 2 / 2)


def power_sum_dbc(*levels):
    """Sum of uncorrelated noise levels given in dB."""
    if not levels or not all(math.isfinite(level) for level in levels):
        raise ValueError(f"bad levels {levels}")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


def closed_form_noise_factor(tail_current, resistance, swing, gamma, tail_density, temp_c):
    """Rael and Abidi's noise factor of a differential LC oscillator with a tail.

    F = 1 + 4 gamma I R / (pi V0) + gamma (4/9) g_m,bias R, the published form
    of "Physical processes of phase noise in differential LC oscillators" as
    typed here; the paper itself was not at hand to check it. I is the tail
    current, R the tank's parallel loss resistance and V0 the peak
    differential swing. gamma applies to the switching pair. The tail term
    takes gamma g_m,bias from tail_density, the tail's own drain noise at
    2 f0 in A^2/Hz (4kT gamma g_m,bias), so it carries the model's gamma.
    Returns (F, pair term, tail term).
    """
    for name, value in (("tail_current", tail_current), ("resistance", resistance),
                        ("swing", swing), ("gamma", gamma)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, not {value}")
    if not (math.isfinite(tail_density) and tail_density >= 0):
        raise ValueError(f"bad tail noise density {tail_density}")
    four_kt = 4 * Boltzmann * (temp_c + zero_Celsius)
    pair = 4 * gamma * tail_current * resistance / (math.pi * swing)
    tail = 4 / 9 * tail_density / four_kt * resistance
    return 1 + pair + tail, pair, tail


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.strip().startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        else:
            lines.append(line)
    return lines


def probe_pair(text, cell, names, tank=("tankp", "tankn")):
    """The netlist with an ammeter between each tank net and the pair.

    Every terminal of the named instances on a tank net moves to the net
    NET_pair, and vprobe_NET joins the two inside the cell, so i(vprobe_NET)
    is the current that the pair draws from NET. Other cards and cells are
    kept, with continuation lines joined.
    """
    names = {name.lower() for name in names}
    tank = [net.lower() for net in tank]
    lowered = text.lower()
    for net in tank:
        for taken in (f"{net}_pair", f"vprobe_{net}"):
            if taken in lowered:
                raise ValueError(f"{taken} is already in the netlist")

    output, inside, found, done = [], False, set(), False
    for line in _joined(text):
        words = line.split()
        lower = [word.lower() for word in words]
        if lower[:2] == [".subckt", cell.lower()] and not done:
            inside = True
        elif inside and lower[:1] == [".ends"]:
            output += [f"vprobe_{net} {net} {net}_pair dc 0" for net in tank]
            inside, done = False, True
        elif inside and lower and lower[0] in names:
            positional = [index for index, word in enumerate(words[1:], start=1)
                          if "=" not in word]
            for index in positional[:-1]:
                if lower[index] in tank:
                    words[index] = f"{lower[index]}_pair"
            line = " ".join(words)
            found.add(lower[0])
        output.append(line)
    if not done:
        raise ValueError(f"no complete subcircuit {cell}")
    if found != names:
        raise ValueError(f"not in {cell}: {sorted(names - found)}")
    return "\n".join(output) + "\n"


def _subckt_cards(text, cell):
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)

    body = None
    for card in cards:
        words = card.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            body = []
        elif body is not None and words[0] == ".ends":
            return body
        elif body is not None:
            body.append(card)
    raise ValueError(f"no complete subcircuit {cell}")


def mos_instances(text, cell):
    """MOS instances of a subcircuit as (name, drain, gate, source, bulk, model, card)."""
    devices = []
    for card in _subckt_cards(text, cell):
        words = card.split()
        if words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower()
        if model not in MOS_MODELS:
            continue
        if len(positional) != 5:
            raise ValueError(f"MOS instance with {len(positional) - 1} nodes: {card}")
        nodes = [node.lower() for node in positional[:4]]
        devices.append((words[0].lower(), *nodes, model, card))
    return devices


def pair_and_tail(text, cell, tank=("tankp", "tankn")):
    """The cross-coupled pair and its tail in a subcircuit's netlist.

    Returns (pair, tail_net, tail): the pair's MOS instances (drain and gate
    on opposite tank nets), the net that their sources share, and the names
    of the MOS reached from that net through channels of other devices,
    up to the supplies (tail source and foot switch).
    """
    devices = mos_instances(text, cell)
    tank = tuple(net.lower() for net in tank)
    pair = [device for device in devices
            if {device[1], device[2]} == set(tank) and device[1] != device[2]]
    if not pair:
        raise ValueError(f"no cross-coupled pair on {tank} in {cell}")
    for net in tank:
        if not any(device[1] == net for device in pair):
            raise ValueError(f"no pair device drains into {net}")
    sources = {device[3] for device in pair}
    if len(sources) != 1:
        raise ValueError(f"the pair's sources are on several nets: {sorted(sources)}")
    tail_net = sources.pop()
    if tail_net in SUPPLIES or tail_net in tank:
        raise ValueError(f"the pair's source is on {tail_net}, not a tail")

    names = {device[0] for device in pair}
    tail = []
    queue, seen = deque([tail_net]), {tail_net}
    while queue:
        net = queue.popleft()
        for device in devices:
            if device[0] in names or net not in (device[1], device[3]):
                continue
            names.add(device[0])
            tail.append(device[0])
            other = device[3] if device[1] == net else device[1]
            if other in tank:
                raise ValueError(f"{device[0]} joins the tail to {other}")
            if other not in SUPPLIES and other not in seen:
                seen.add(other)
                queue.append(other)
    if not tail:
        raise ValueError(f"no tail device on {tail_net}")
    return pair, tail_net, tail
