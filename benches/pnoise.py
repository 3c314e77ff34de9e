"""Phase-noise estimate of the extracted core at one corner, every code at both ends of
vtune and at its lowest tank Q, with F and Rs at the mean operating point of the oscillation."""
import os
import re
import subprocess
import sys
from pathlib import Path

from scipy.constants import Boltzmann, zero_Celsius

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from altank import chosen_code, envelope, frequency, pn_estimate_dbc, read_wrdata, worst
from altank.pnoise import (commutated_tail_factor, cycle_average, cycle_window,
                           excess_noise_factor, inductance, large_signal_conductance,
                           mos_instances, noise_factor, noise_summary, pair_and_tail,
                           pair_self_conductance, port_noise, print_values, probe_pair,
                           series_loss, settled_swing, tank_conductance, tank_quality,
                           tank_resonance, tune_level_at, tuning_gain, vtune_noise_density)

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
FAILURE = re.compile(r"error|abort|too small|singular|not found", re.IGNORECASE)

# the core's ports as the bench connects them
BENCH_NETS = {"tankp": "tankp", "tankn": "tankn", "vbt": "iref", "en": "en",
              "vdd": "vdd", "vss": "0"}
SUPPLY_NETS = ("vdd", "vss")

run_dir = Path(os.environ["SIGNOFF_DIR"])
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
temp_c = float(os.environ["SIGNOFF_TEMP"])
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
swing, f0, g_large, means = {}, {}, {}, {}
for number, case in enumerate(cases, start=1):
    data = read_wrdata(run_dir / f"pnoise_tran_{number}", ["vdiff", "ipair"] + names)
    t, v = data["time"], data["vdiff"]
    swing[case] = settled_swing(*envelope(t, v), *WINDOW)
    f0[case] = frequency(t, v, *WINDOW, min_cycles=MIN_CYCLES)
    g_large[case] = large_signal_conductance(t, v, data["ipair"], *WINDOW, MIN_CYCLES)
    begin, end, _ = cycle_window(t, v, *WINDOW, MIN_CYCLES)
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
estimate, balanced = {}, {}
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
        print(f"# {code:4d} {level:5.2f} {label:>5s} {swing[case]:5.3f} {f0[case] / 1e9:7.4f} "
              f"{g_small * 1e3:7.3f} {g_used * 1e3:5.3f} {rs:6.2f} {factors['pair']:6.2f} "
              f"{factors['tail']:7.1e} {factors['switched']:5.2f} {factors['rest']:6.3f} "
              f"{factor:5.2f} {loss_noise:10.3f} {pn:8.2f}")

# tuning gain at the chosen code, about the level that gives the target frequency
ranges = {code: (f0[code, ENDS[0]], f0[code, ENDS[1]]) for code in range(4)}
chosen = chosen_code(ranges, TARGET)
target_level = tune_level_at({level: f0[code, level] for code, level in cases if code == chosen},
                             TARGET)
gain_levels = [max(ENDS[0], target_level - GAIN_STEP), min(ENDS[1], target_level + GAIN_STEP)]
simulate(write_deck("pnoise_tran.sp", "pnoise_gain.sp", PREFIX="pnoise_gain",
                    SAVES="v(tankp) v(tankn) i(v.xdut.vprobe_tankp) i(v.xdut.vprobe_tankn)",
                    VECTORS="", MEANS="", CODES=f"{chosen} {chosen}",
                    LEVELS=" ".join(f"{level:.4f}" for level in gain_levels),
                    CASES="1 2", STOP=f"{STOP:.6e}"))
gain_freqs = {}
for number, level in enumerate(gain_levels, start=1):
    data = read_wrdata(run_dir / f"pnoise_gain_{number}", ["vdiff"])
    gain_freqs[level] = frequency(data["time"], data["vdiff"], *WINDOW, min_cycles=MIN_CYCLES)
gain = tuning_gain(gain_freqs)
pn_chosen = max(pn for (code, _), pn in estimate.items() if code == chosen)
density = vtune_noise_density(gain, pn_chosen, OFFSET)
print(f"# code {chosen} holds {TARGET / 1e9:.4f} GHz at vtune {target_level:.3f} V; tuning "
      f"gain from f0 at {gain_levels[0]:.3f} and {gain_levels[1]:.3f} V; vtune noise at "
      f"{OFFSET / 1e6:.0f} MHz that adds 1 dB to the code's estimate of {pn_chosen:.2f} dBc/Hz")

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
print(f"chosen_vtune_v = {target_level:.3f}")
print(f"tuning_gain_mhz_per_v = {gain / 1e6:.1f}")
print(f"vtune_noise_nv_rthz = {density * 1e9:.2f}")
print(f"rppd_noise_ratio = {rppd_ratio:.4f}")
