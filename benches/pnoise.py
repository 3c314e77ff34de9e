"""Phase-noise estimate of the extracted core at one corner, every code at both ends of
vtune and at its lowest tank Q, with F and Rs at the mean operating point of the oscillation,
and the noise near DC that reaches the frequency through the tail, vtune and the supply
at the chosen code's channels."""
import os
import re
import subprocess
import sys
from pathlib import Path

from scipy.constants import Boltzmann, zero_Celsius

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from altank.noise import tail_noise_groups
from altank import (chosen_code, envelope, frequency, pn_estimate_dbc, pushing_mhz_per_v,
                    read_wrdata, worst)
from altank.pnoise import (closed_form_noise_factor, commutated_tail_factor, cycle_average,
                           cycle_window, excess_noise_factor, fm_noise_dbc, frequency_slope,
                           inductance, large_signal_conductance, mos_instances, noise_factor,
                           noise_summary, pair_and_tail, pair_self_conductance, port_noise,
                           power_sum_dbc, print_values, probe_pair, secant_level, series_loss,
                           settled_swing, tank_conductance, tank_quality, tank_resonance,
                           tuning_gain, vtune_noise_density)

CELL = "altank_core"
ENDS = (0.2, 1.0)
SWEEP_LEVELS = [round(0.2 + 0.05 * step, 2) for step in range(17)]
SWEEP_BAND = (1.8e9, 3.6e9, 91)
OFFSET = 1e6
TARGET = 2.4418e9
GAIN_STEP = 0.05
STOP = 24e-9
WINDOW = (12e-9, 24e-9)
MIN_CYCLES = 20
SPIRAL_HZ = 100e6
RPPD_TOLERANCE = 0.05
LOSS_NOISE_TOLERANCE = 0.2
CHANNELS = (2.402e9, 2.4418e9, 2.480e9)
CHANNEL_TOLERANCE = 5e6
SECANT_ROUNDS = 4
CHANNEL_STOP = 26e-9
CHANNEL_WINDOW = (8e-9, 26e-9)
CHANNEL_CYCLES = 40
REF_STEP = 5e-6
SUPPLY_STEP = 0.02
GAMMAS = ((2 / 3, "0p67"), (1.0, "1"))
STRETCH_DBC = -113
TAIL_NOISE_DECK = ROOT / "benches" / "tail_noise.sp"
FAILURE = re.compile(r"error|abort|too small|singular|not found", re.IGNORECASE)

# the core's ports as the bench connects them
BENCH_NETS = {"tankp": "tankp", "tankn": "tankn", "vbt": "iref", "en": "en",
              "vdd": "vdd", "vss": "0"}
SUPPLY_NETS = ("vdd", "vss")

run_dir = Path(os.environ["SIGNOFF_DIR"])
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
temp_c = float(os.environ["SIGNOFF_TEMP"])
vdd = float(os.environ["SIGNOFF_VDD"])
corner = os.environ["SIGNOFF_CORNER"]
four_kt = 4 * Boltzmann * (temp_c + zero_Celsius)


def write_deck(name, output=None, **tokens):
    text = (ROOT / "benches" / name).read_text()
    tokens.update(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, ROOT=str(ROOT))
    for token in sorted(tokens, key=len, reverse=True):
        text = text.replace("$" + token, str(tokens[token]))
    left = re.search(r"\$[A-Z][A-Z_]+", text)
    if left:
        raise ValueError(f"{name}: nothing given for {left.group()}")
    path = run_dir / (output or name)
    path.write_text(text)
    return path


def simulate(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                                stdout=output, stderr=subprocess.STDOUT)
    bad = [line for line in log.read_text().splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        sys.exit(f"{deck.name}: ngspice exited with {result.returncode}"
                 + (f", log says {bad[0].strip()!r}" if bad else "") + f"; see {log}")


def bench_net(net):
    return BENCH_NETS.get(net, f"xdut.{net}")


def copy_lines(pair, tail_net, tail_devices):
    """The pair's instances twice over on the bench's own nets, bulk on ground,
    and the tail's once, its drain on the tail voltage through an ammeter."""
    lines = [f"esenset senset 0 xdut.{tail_net} 0 1"]
    for copy in ("a", "b"):
        for name, drain, gate, source, bulk, model, card in pair:
            if bulk != "vss":
                raise ValueError(f"pair device {name} has its bulk on {bulk}")
            side = "p" if drain == "tankp" else "n"
            params = " ".join(word for word in card.split()[1:] if "=" in word)
            lines.append(f"x{copy}_{name} drain_{copy}{side} gate_{copy}{side} copyt 0 "
                         f"{model} {params}")

    for name, drain, gate, source, bulk, model, card in tail_devices:
        nets = [bench_net(net) if net in BENCH_NETS
                else "tail_drain" if net == tail_net else f"tail_{net}"
                for net in (drain, gate, source, bulk)]
        params = " ".join(word for word in card.split()[1:] if "=" in word)
        lines.append(f"xt_{name} {' '.join(nets)} {model} {params}")
    lines.append("vtailamm copyt tail_drain dc 0")
    lines.append("htail tailnoise 0 vtailamm 1")
    return "\n".join(lines) + "\n"


def hold_lines(holds):
    lines = [".param hold=0 " + " ".join(f"held{index}=0" for index in range(1, len(holds) + 1))]
    for index, node in enumerate(holds, start=1):
        lines += [f"vheld{index} held{index}_source 0 dc {{held{index}}}",
                  f"lheld{index} held{index}_source held{index}_series 1",
                  f"rheld{index} held{index}_series {node} {{1e-3+(1-hold)*1e12}} noisy=0"]
    return "\n".join(lines) + "\n"


def point_factors(number, hold, reference=None):
    """Small-signal loss, noise factors and the loss-noise check at one bias point.

    The factors are taken against reference, or against the small-signal
    G_tank when none is given.
    """
    ac = print_values(run_dir / f"pnoise_ac_{number}_{hold}.txt",
                      ["ytank", "y21", "y12", "y11", "y22"])
    g_tank = tank_conductance(ac["ytank"], ac["y21"], ac["y12"])
    g_pair = pair_self_conductance(ac["y11"], ac["y22"])
    g_noise = g_tank if reference is None else reference

    devices, onoise, inoise = noise_summary(run_dir / f"pnoise_noise_{number}_{hold}.txt")
    s_pair = port_noise(devices, onoise, inoise, [f"xdut.{device[0]}" for device in pair])
    s_tail = port_noise(devices, onoise, inoise, [f"xdut.{name}" for name in tail])

    # At a symmetric bias the tail's noise is common mode. In oscillation
    # the pair commutates it, and its band about 2 f0 reaches the tank at
    # f0 through the fundamental of the switching, 1/pi^2 of its density.
    _, tail_own, _ = noise_summary(run_dir / f"pnoise_tail_{number}_{hold}.txt")

    # The rest of the noise against the loss that is not the pair's own is
    # near 1 when every loss makes its thermal noise; well below, noise is
    # missing. Above it (1.32 in code 0 at vtune 1.0 V at fast_hot, where the
    # varactor's devices make the most noise after the pair and the spirals)
    # the excess counts in F.
    rest = inoise - s_pair - s_tail
    loss_noise = rest / (four_kt * (g_tank - g_pair))
    if loss_noise < 1 - LOSS_NOISE_TOLERANCE:
        sys.exit(f"case {number}, hold {hold}: the tank's noise is {loss_noise:.3f} of "
                 "4kT G of its loss, so its loss or its noise is misread")

    factors = {"pair": noise_factor(s_pair, g_noise, temp_c),
               "tail": noise_factor(s_tail, g_noise, temp_c),
               "switched": commutated_tail_factor(tail_own, g_noise, temp_c),
               "rest": excess_noise_factor(rest, g_tank, g_pair, temp_c, reference=reference)}
    return g_tank, factors, loss_noise


def channel_runs(settings, prefix):
    """Transients of the chosen code on the core fixture, one for each
    (tune level, extra reference current, supply), as (f, tail current, supply)."""
    simulate(write_deck("pnoise_channel.sp", f"{prefix}.sp", PREFIX=prefix, CODE=chosen,
                        LEVELS=" ".join(f"{level:.4f}" for level, _, _ in settings),
                        REFSTEPS=" ".join(f"{step:.4e}" for _, step, _ in settings),
                        SUPPLIES=" ".join(f"{supply:.6f}" for _, _, supply in settings),
                        CASES=" ".join(str(number) for number in range(1, len(settings) + 1)),
                        STOP=f"{CHANNEL_STOP:.6e}"))
    results = []
    for number in range(1, len(settings) + 1):
        data = read_wrdata(run_dir / f"{prefix}_{number}", ["vdiff", "itail", "vsupply"])
        t, v = data["time"], data["vdiff"]
        begin, end, _ = cycle_window(t, v, *CHANNEL_WINDOW, CHANNEL_CYCLES)
        results.append((frequency(t, v, *CHANNEL_WINDOW, min_cycles=CHANNEL_CYCLES),
                        cycle_average(t, data["itail"], begin, end),
                        cycle_average(t, data["vsupply"], begin, end)))
    return results


def tail_noise_density():
    """Tail current noise at 1 MHz in A/sqrt(Hz), from the tail-noise deck on this corner's core."""
    text = TAIL_NOISE_DECK.read_text()
    core = "$ROOT/spice/altank_core.spice"
    if core not in text:
        sys.exit(f"{TAIL_NOISE_DECK.name} does not include {core}, so it cannot be run "
                 "on the extracted core")
    blocks = "".join(f".include {ROOT / 'build' / 'xschem' / name}.spice\n"
                     for name in ("altank_bias", "altank_buffer"))
    title, _, body = text.partition("\n")
    deck = run_dir / "pnoise_tail_noise.sp"
    deck.write_text(f"{title}\n.include {header}\n{blocks}"
                    + body.replace(core, netlist).replace("$ROOT", str(ROOT)))
    simulate(deck)
    tail = [name for name, drain, gate, source, bulk, model, card
            in mos_instances(Path(netlist).read_text(), CELL) if gate == "vbt"]
    try:
        density, _ = tail_noise_groups(deck.with_suffix(".log").read_text(), tail)
    except ValueError as error:
        sys.exit(f"{deck.name}: {error}")
    return density


# rppd noise: the bank's bias resistors and the loads must make thermal noise
simulate(write_deck("pnoise_rppd.sp"))
z_rppd = print_values(run_dir / "pnoise_rppd_ac.txt", ["zrppd"])["zrppd"]
devices, onoise, inoise = noise_summary(run_dir / "pnoise_rppd_noise.txt")
rppd_ratio = inoise / (four_kt * (1 / z_rppd).real)
if abs(rppd_ratio - 1) > RPPD_TOLERANCE:
    sys.exit(f"rppd noise is {rppd_ratio:.3f} of 4kT Re(Y): noise figures would not hold")

# pair, tail and the nets that hold them at the mean operating point
core_text = Path(netlist).read_text()
pair, tail_net, tail = pair_and_tail(core_text, CELL)
tail_devices = [device for device in mos_instances(core_text, CELL) if device[0] in tail]
(run_dir / "pnoise_copy.spice").write_text(copy_lines(pair, tail_net, tail_devices))
(run_dir / "pnoise_probed.spice").write_text(
    probe_pair(core_text, CELL, [device[0] for device in pair]))
core_nets = sorted({net for device in pair + tail_devices for net in device[1:5]}
                   - set(SUPPLY_NETS))
holds = {bench_net(net): bench_net(net) for net in core_nets}
holds.update({f"tail_{net}": f"xdut.{net}" for device in tail_devices for net in device[1:5]
              if net not in BENCH_NETS and net != tail_net})

# tank Q over vtune at every code, small signal at the balanced point
simulate(write_deck("pnoise_sweep.sp",
                    LEVELS=" ".join(f"{level:.2f}" for level in SWEEP_LEVELS),
                    STEPS=" ".join(str(step) for step in range(1, len(SWEEP_LEVELS) + 1)),
                    POINTS=SWEEP_BAND[2], FSTART=f"{SWEEP_BAND[0]:.6e}",
                    FSTOP=f"{SWEEP_BAND[1]:.6e}"))
l_diff = inductance(print_values(run_dir / "pnoise_spiral.txt", ["zspiral"])["zspiral"],
                    SPIRAL_HZ)
q_min_level = {}
for code in range(4):
    quality = {}
    for step, level in enumerate(SWEEP_LEVELS, start=1):
        sweep = read_wrdata(run_dir / f"pnoise_sweep_{code}_{step}",
                            ["ytank_re", "ytank_im", "y21_re", "y21_im", "y12_re", "y12_im"])
        f_r, g_tank = tank_resonance(sweep["frequency"],
                                     sweep["ytank_re"] + 1j * sweep["ytank_im"],
                                     sweep["y21_re"] + 1j * sweep["y21_im"],
                                     sweep["y12_re"] + 1j * sweep["y12_im"])
        quality[level] = tank_quality(f_r, g_tank, l_diff)
    q_min_level[code], q_min = worst(quality, "min")
    print(f"# code {code}: lowest small-signal tank Q {q_min:.2f} at vtune "
          f"{q_min_level[code]:.2f} V, {min(quality.values()):.2f} to "
          f"{max(quality.values()):.2f} over {SWEEP_LEVELS[0]} to {SWEEP_LEVELS[-1]} V")
cases = [(code, level) for code in range(4)
         for level in sorted(set(ENDS) | {q_min_level[code]})]

# settled swing, frequency, tank loss and mean node voltages from the transient
names = [f"mean{index}" for index in range(1, len(core_nets) + 1)]
simulate(write_deck("pnoise_tran.sp", PREFIX="pnoise_tran",
                    SAVES=" ".join(["i(v.xdut.vprobe_tankp)", "i(v.xdut.vprobe_tankn)"]
                                   + [f"v({bench_net(net)})" for net in core_nets]),
                    VECTORS="\n".join(f"  let {name} = v({bench_net(net)})"
                                      for name, net in zip(names, core_nets)),
                    MEANS=" ".join(names),
                    CODES=" ".join(str(code) for code, _ in cases),
                    LEVELS=" ".join(f"{level:.2f}" for _, level in cases),
                    CASES=" ".join(str(number) for number in range(1, len(cases) + 1)),
                    STOP=f"{STOP:.6e}"))
swing, f0, g_large, means, tail_current = {}, {}, {}, {}, {}
for number, case in enumerate(cases, start=1):
    data = read_wrdata(run_dir / f"pnoise_tran_{number}", ["vdiff", "ipair", "itail"] + names)
    t, v = data["time"], data["vdiff"]
    swing[case] = settled_swing(*envelope(t, v), *WINDOW)
    f0[case] = frequency(t, v, *WINDOW, min_cycles=MIN_CYCLES)
    g_large[case] = large_signal_conductance(t, v, data["ipair"], *WINDOW, MIN_CYCLES)
    begin, end, _ = cycle_window(t, v, *WINDOW, MIN_CYCLES)
    tail_current[case] = cycle_average(t, data["itail"], begin, end)
    means[case] = {bench_net(net): cycle_average(t, data[name], begin, end)
                   for name, net in zip(names, core_nets)}

# loss and noise at the balanced and at the mean operating point, at each case's f0
(run_dir / "pnoise_hold.spice").write_text(hold_lines(list(holds)))
held_values = {node: [means[case][source] for case in cases] for node, source in holds.items()}
simulate(write_deck("pnoise_small.sp",
                    CODES=" ".join(str(code) for code, _ in cases),
                    LEVELS=" ".join(f"{level:.2f}" for _, level in cases),
                    FREQS=" ".join(f"{f0[case]:.6e}" for case in cases),
                    TAILFREQS=" ".join(f"{2 * f0[case]:.6e}" for case in cases),
                    CASES=" ".join(str(number) for number in range(1, len(cases) + 1)),
                    HOLDLISTS="\n".join(
                        f"set held{index}s = ( "
                        + " ".join(f"{value:.6f}" for value in held_values[node]) + " )"
                        for index, node in enumerate(holds, start=1)),
                    HOLDVALUES="\n".join(f"    alterparam held{index} = $held{index}s[$n]"
                                         for index in range(1, len(holds) + 1))))

print("# estimate, L = kT Rs (1+F)/(A^2/2) (w0/dw)^2, not a simulated phase noise")
print(f"# L_diff {l_diff * 1e9:.3f} nH from the spiral pair at {SPIRAL_HZ / 1e6:.0f} MHz, "
      "Rs = (w0 L_diff)^2 G, F the active noise over 4kT G, A and f0 from the transient "
      f"over {WINDOW[0] * 1e9:.0f} to {WINDOW[1] * 1e9:.0f} ns")
print("# bal: G is the small-signal G_tank, F from .noise, at the balanced DC point")
print("# mean: G is the large-signal loss, the pair's fundamental current over the swing, "
      "F from .noise with the pair and tail held at their time-averaged node voltages")
print(f"# held nets: {' '.join(holds)}")
print(f"# rppd noise {rppd_ratio:.4f} of 4kT Re(Y)")
print("# F_tail is the tail's noise at the port, F_sw the tail's own noise commutated by the "
      "pair, F_rest the other devices' noise above the thermal noise of their loss")
print("# code vtune point   A/V  f0/GHz G_ss/mS  G/mS Rs/ohm F_pair  F_tail  F_sw F_rest    F "
      "loss_noise L/dBcHz")
estimate, balanced, mean_point = {}, {}, {}
for number, case in enumerate(cases, start=1):
    code, level = case
    for hold, label in ((0, "bal"), (1, "mean")):
        reference = g_large[case] if hold else None
        g_small, factors, loss_noise = point_factors(number, hold, reference)
        g_used = g_large[case] if hold else g_small
        rs = series_loss(g_used, f0[case], l_diff)
        factor = sum(factors.values())
        pn = pn_estimate_dbc(rs, factor, swing[case], f0[case], OFFSET, temp_c)
        (estimate if hold else balanced)[case] = pn
        if hold:
            mean_point[case] = (number, rs, factor)
        print(f"# {code:4d} {level:5.2f} {label:>5s} {swing[case]:5.3f} {f0[case] / 1e9:7.4f} "
              f"{g_small * 1e3:7.3f} {g_used * 1e3:5.3f} {rs:6.2f} {factors['pair']:6.2f} "
              f"{factors['tail']:7.1e} {factors['switched']:5.2f} {factors['rest']:6.3f} "
              f"{factor:5.2f} {loss_noise:10.3f} {pn:8.2f}")

# Channels at the chosen code, each found on its own frequency by secant steps.
# Every run adds a point to the code's one tuning curve, which starts from the
# estimate's transients, so each channel's step uses the other channels' runs too.
ranges = {code: (f0[code, ENDS[0]], f0[code, ENDS[1]]) for code in range(4)}
chosen = chosen_code(ranges, TARGET)
for channel in CHANNELS:
    if not min(ranges[chosen]) < channel < max(ranges[chosen]):
        sys.exit(f"code {chosen} runs from {ranges[chosen][0] / 1e9:.4f} to "
                 f"{ranges[chosen][1] / 1e9:.4f} GHz and misses the channel at "
                 f"{channel / 1e9:.4f} GHz")
curve = {level: f0[code, level] for code, level in cases if code == chosen}
found = {}
secant_runs = 0
for step in range(1, SECANT_ROUNDS + 1):
    pending = [channel for channel in CHANNELS if channel not in found]
    if not pending:
        break
    levels = [round(secant_level(curve, channel, *ENDS), 4) for channel in pending]
    results = channel_runs([(level, 0.0, vdd) for level in levels], f"pnoise_secant{step}")
    secant_runs += len(levels)
    for channel, level, result in zip(pending, levels, results):
        curve[level] = result[0]
        if abs(result[0] - channel) <= CHANNEL_TOLERANCE:
            found[channel] = (level, result)
missed = [f"{channel / 1e9:.4f} GHz" for channel in CHANNELS if channel not in found]
if missed:
    sys.exit(f"code {chosen}: no tune level within {CHANNEL_TOLERANCE / 1e6:.0f} MHz of "
             f"{', '.join(missed)} after {SECANT_ROUNDS} secant rounds")

# Tune steps, reference steps and the supply step in one deck. The secant's
# last run at each channel is the zero step: it comes from the same deck with
# the same options, and a run gives the same samples alone or in a batch.
settings = []
for channel in CHANNELS:
    level = found[channel][0]
    settings += [(max(ENDS[0], level - GAIN_STEP), 0.0, vdd),
                 (min(ENDS[1], level + GAIN_STEP), 0.0, vdd),
                 (level, -REF_STEP, vdd), (level, REF_STEP, vdd)]
settings.append((found[TARGET][0], 0.0, vdd * (1 + SUPPLY_STEP)))
results = channel_runs(settings, "pnoise_steps")

tail_density = tail_noise_density()
tail_source = f"from {TAIL_NOISE_DECK.name} at this corner"

pn_chosen = max(pn for (code, _), pn in estimate.items() if code == chosen)
channel_figures = {}
for index, channel in enumerate(CHANNELS):
    level, (f_zero, i_zero, _) = found[channel]
    low, high, minus, plus = results[4 * index:4 * index + 4]
    gain = tuning_gain({settings[4 * index][0]: low[0], settings[4 * index + 1][0]: high[0]})
    k_tail = frequency_slope((minus[1], minus[0]), (plus[1], plus[0]))
    tail_dbc = fm_noise_dbc(k_tail, tail_density, OFFSET)
    channel_figures[channel] = {
        "level": level, "f": f_zero, "gain": gain, "k_tail": k_tail, "tail_dbc": tail_dbc,
        "sum": power_sum_dbc(pn_chosen, tail_dbc), "currents": (minus[1], i_zero, plus[1]),
        "freqs": (minus[0], f_zero, plus[0]),
        "sides": (frequency_slope((minus[1], minus[0]), (i_zero, f_zero)),
                  frequency_slope((i_zero, f_zero), (plus[1], plus[0])))}

# pushing and the supply noise at the centre channel
level, (f_zero, _, v_zero) = found[TARGET]
f_pushed, _, v_pushed = results[-1]
pushing = pushing_mhz_per_v((v_zero, f_zero), (v_pushed, f_pushed))
centre = channel_figures[TARGET]
density = vtune_noise_density(centre["gain"], pn_chosen, OFFSET)
vdd_density = vtune_noise_density(abs(pushing) * 1e6, pn_chosen, OFFSET)

print(f"# channels at code {chosen}, each on its own frequency: secant steps on transients from "
      f"the large initial condition until within {CHANNEL_TOLERANCE / 1e6:.0f} MHz "
      f"({secant_runs} runs), f over {CHANNEL_WINDOW[0] * 1e9:.0f} to "
      f"{CHANNEL_WINDOW[1] * 1e9:.0f} ns; tuning gain from f at +-{GAIN_STEP} V")
print(f"# K_I from the tail current with {REF_STEP * 1e6:.0f} uA less and more reference "
      "current, the mean tail current of each run measured; the zero step beside it, with "
      "the slope on each side")
print(f"# tail term as narrowband FM, L = 10 log10((K_I i_n / f_m)^2 / 2), an estimate; "
      f"i_n {tail_density * 1e12:.0f} pA/rtHz at {OFFSET / 1e6:.0f} MHz, {tail_source}")
print(f"# the sum takes code {chosen}'s worst estimate, {pn_chosen:.2f} dBc/Hz, at every "
      "channel, which is conservative")
print("# ch/GHz vtune/V   f/GHz gain/MHzV  I-/mA  I0/mA  I+/mA   f-/GHz   f0/GHz   f+/GHz "
      "K-/MHzmA K+/MHzmA K_I/MHzmA tail/dBcHz sum/dBcHz")
for channel, row in channel_figures.items():
    print(f"# {channel / 1e9:6.4f} {row['level']:7.4f} {row['f'] / 1e9:7.4f} "
          f"{row['gain'] / 1e6:9.1f} "
          + " ".join(f"{current * 1e3:6.4f}" for current in row["currents"]) + " "
          + " ".join(f"{freq / 1e9:8.5f}" for freq in row["freqs"]) + " "
          + " ".join(f"{side / 1e9:8.2f}" for side in row["sides"])
          + f" {row['k_tail'] / 1e9:9.2f} {row['tail_dbc']:10.2f} {row['sum']:9.2f}")
print(f"# pushing at {TARGET / 1e9:.4f} GHz from the supply at {v_zero:.4f} and {v_pushed:.4f} V; "
      f"vtune and vdd noise at {OFFSET / 1e6:.0f} MHz that each add 1 dB to {pn_chosen:.2f} dBc/Hz")
pn_with_tail = max(row["sum"] for row in channel_figures.values())
if corner == "tt":
    print(f"# at tt the worst sum {pn_with_tail:.2f} dBc/Hz against the stretch's "
          f"{STRETCH_DBC} dBc/Hz")

# Rael and Abidi's closed form at each code's worst case, with the same I, R and V0
print("# closed-form cross-check, Rael and Abidi: F = 1 + 4 gamma I R/(pi V0) + gamma (4/9) "
      "g_m,bias R, with I the mean tail current, R = 1/G and V0 = A at the mean point; gamma "
      "for the pair is 2/3 (long channel) and 1 (short channel), and gamma g_m,bias is the "
      "tail's own noise at 2 f0 over 4kT; L from the estimate's formula with F - 1 for its F")
print("# code vtune  I/mA  R/ohm   A/V F_est L_est/dBcHz gamma F_pair F_tail     F L/dBcHz")
closed = {}
for code in range(4):
    level, pn = worst({level: pn for (other, level), pn in estimate.items() if other == code},
                      "max")
    case = code, level
    number, rs, factor = mean_point[case]
    _, tail_own, _ = noise_summary(run_dir / f"pnoise_tail_{number}_1.txt")
    for gamma, label in GAMMAS:
        total, pair_term, tail_term = closed_form_noise_factor(
            tail_current[case], 1 / g_large[case], swing[case], gamma, tail_own, temp_c)
        closed[code, label] = total, pn_estimate_dbc(rs, total - 1, swing[case], f0[case],
                                                     OFFSET, temp_c)
        print(f"# {code:4d} {level:5.2f} {tail_current[case] * 1e3:5.3f} "
              f"{1 / g_large[case]:6.1f} {swing[case]:5.3f} {factor:5.2f} {pn:11.2f} "
              f"{gamma:5.2f} {pair_term:6.2f} {tail_term:6.2f} {total:5.2f} "
              f"{closed[code, label][1]:8.2f}")

for code in range(4):
    print(f"q_min_vtune_code{code}_v = {q_min_level[code]:.2f}")
for code in range(4):
    _, pn = worst({level: pn for (other, level), pn in estimate.items() if other == code}, "max")
    print(f"pn_code{code}_dbc = {pn:.2f}")
(worst_code, worst_level), pn_worst = worst(estimate, "max")
print(f"pn_1mhz_dbc = {pn_worst:.2f}")
print(f"pn_worst_code = {worst_code}")
print(f"pn_worst_vtune_v = {worst_level:.2f}")
(balanced_code, balanced_level), pn_balanced = worst(balanced, "max")
print(f"pn_balanced_1mhz_dbc = {pn_balanced:.2f}")
print(f"pn_balanced_worst_code = {balanced_code}")
print(f"pn_balanced_worst_vtune_v = {balanced_level:.2f}")
print(f"chosen_code = {chosen}")
print(f"chosen_vtune_v = {centre['level']:.3f}")
print(f"tuning_gain_mhz_per_v = {centre['gain'] / 1e6:.1f}")
print(f"vtune_noise_nv_rthz = {density * 1e9:.2f}")
print(f"rppd_noise_ratio = {rppd_ratio:.4f}")
for channel, row in channel_figures.items():
    name = f"ch{channel / 1e6:.0f}"
    print(f"{name}_vtune_v = {row['level']:.4f}")
    print(f"{name}_f_ghz = {row['f'] / 1e9:.5f}")
    print(f"{name}_gain_mhz_per_v = {row['gain'] / 1e6:.1f}")
    print(f"{name}_ki_mhz_per_ma = {row['k_tail'] / 1e9:.2f}")
    print(f"{name}_tail_dbc = {row['tail_dbc']:.2f}")
    print(f"{name}_pn_with_tail_dbc = {row['sum']:.2f}")
print(f"itail_noise_pa = {tail_density * 1e12:.1f}")
print(f"pn_with_tail_dbc = {pn_with_tail:.2f}")
print(f"pushing_mhz_per_v = {pushing:.1f}")
print(f"vdd_noise_nv_rthz = {vdd_density * 1e9:.2f}")
for (code, label), (total, pn) in closed.items():
    print(f"f_closed_code{code}_gamma{label} = {total:.2f}")
    print(f"pn_closed_code{code}_gamma{label}_dbc = {pn:.2f}")
