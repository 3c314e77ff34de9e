# writes altank_bias.sch from the device table below
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
RPPD = "sg13g2_pr/rppd.sym"
RHIGH = "sg13g2_pr/rhigh.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
PINS = {
    NMOS: {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    PMOS: {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    RPPD: {"p": (0, -30), "m": (0, 30)},
    RHIGH: {"p": (0, -30), "m": (0, 30)},
    CMIM: {"c0": (0, -30), "c1": (0, 30)},
}

def mos(kind, name, x, y, w, l, ng, d, g, s, why):
    sym = NMOS if kind == "n" else PMOS
    b = "vss" if kind == "n" else "vdd"
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    attrs = f"name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X"
    return (sym, x, y, attrs, {"d": d, "g": g, "s": s, "b": b}, why)

def res(name, x, y, w, l, p, m, why, model="rppd"):
    symbol = RHIGH if model == "rhigh" else RPPD
    attrs = f"name={name} w={w} l={l} model={model} body=vss spiceprefix=X b=0 m=1"
    return (symbol, x, y, attrs, {"p": p, "m": m}, why)

def cap(name, x, y, w, l, c0, c1, why):
    attrs = f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X"
    return (CMIM, x, y, attrs, {"c0": c0, "c1": c1}, why)

groups = [
    ("enable and fast-charge one-shot", 0, [
        mos("n", "Men_n", 0, 0, "2u", "0.13u", 1, "en_n", "en", "vss", "drives both one-shots and the pull-downs"),
        mos("p", "Pen_n", 0, -120, "4u", "0.13u", 1, "en_n", "en", "vdd", "drives both one-shots and the pull-downs"),
        mos("n", "Men_buf", 260, 0, "4u", "0.13u", 1, "en_buf", "en_n", "vss", "drives 200u of foot switches"),
        mos("p", "Pen_buf", 260, -120, "8u", "0.13u", 2, "en_buf", "en_n", "vdd", "drives 200u of foot switches"),
        res("Rdelay", 520, -60, "0.5e-6", "100e-6", "en_n", "delay", "about 52 kohm with cdelay: a one-shot of about 40 ns (ff, bcs) to 65 ns (ss, wcs), long enough for the boost to land at ss, bcs and 85 c"),
        cap("Cdelay", 520, 120, "30e-6", "30e-6", "delay", "vss", "about 1.35 pf"),
        mos("p", "Pdelay_reset", 520, -240, "6u", "0.13u", 2, "delay", "en_buf", "vdd",
            "recharges the delay node within a few ns of en falling, so every enable gets a full pulse"),
        mos("n", "Mlate", 780, 0, "0.5u", "0.13u", 1, "en_late", "delay", "vss", "minimum logic"),
        mos("p", "Plate", 780, -120, "1u", "0.13u", 1, "en_late", "delay", "vdd", "minimum logic"),
        mos("p", "Ppulse_a", 1040, -240, "4u", "0.13u", 1, "pulse_mid", "en_n", "vdd", "series pair, wide for a fast edge"),
        mos("p", "Ppulse_b", 1040, -120, "4u", "0.13u", 1, "pulse", "en_late", "pulse_mid", "series pair, wide for a fast edge"),
        mos("n", "Mpulse_a", 1040, 0, "0.5u", "0.13u", 1, "pulse", "en_n", "vss", "minimum logic"),
        mos("n", "Mpulse_b", 1300, 0, "0.5u", "0.13u", 1, "pulse", "en_late", "vss", "minimum logic"),
        mos("n", "Mpulse_n", 1560, 0, "2u", "0.13u", 1, "pulse_n", "pulse", "vss", "drives pboost and the pull-downs"),
        mos("p", "Ppulse_n", 1560, -120, "4u", "0.13u", 1, "pulse_n", "pulse", "vdd", "drives pboost and the pull-downs"),
        mos("n", "Mpulse_drive", 1820, 0, "4u", "0.13u", 1, "pulse_drive", "pulse_n", "vss", "drives the t-switch gates, about 1 pf"),
        mos("p", "Ppulse_drive", 1820, -120, "8u", "0.13u", 2, "pulse_drive", "pulse_n", "vdd", "drives the t-switch gates, about 1 pf"),
    ]),
    ("bypass one-shot", 360, [
        res("Rwindow", 0, 300, "0.5e-6", "122e-6", "en_n", "window_delay", "about 360 kohm with cwindow: about 1 us", "rhigh"),
        cap("Cwindow", 0, 480, "52e-6", "52e-6", "window_delay", "vss", "about 4 pf"),
        mos("p", "Pwindow_reset", 260, 240, "16u", "0.13u", 4, "window_delay", "en_buf", "vdd", "recharges cwindow within about 1 ns of en falling, so a 5 ns power-down gets a full bypass"),
        mos("n", "Mwindow_late", 520, 360, "0.5u", "0.13u", 1, "window_late", "window_delay", "vss", "minimum logic"),
        mos("p", "Pwindow_late", 520, 240, "1u", "0.13u", 1, "window_late", "window_delay", "vdd", "minimum logic"),
        mos("p", "Pbypass_a", 780, 120, "3u", "0.13u", 1, "bypass_mid1", "en_n", "vdd", "three in series, three times the width"),
        mos("p", "Pbypass_b", 780, 240, "3u", "0.13u", 1, "bypass_mid2", "window_late", "bypass_mid1", "three in series, three times the width"),
        mos("p", "Pbypass_c", 780, 360, "3u", "0.13u", 1, "bypass", "pulse", "bypass_mid2", "bypass is en, not the fast charge, inside the window"),
        mos("n", "Mbypass_a", 1040, 360, "0.5u", "0.13u", 1, "bypass", "en_n", "vss", "minimum logic"),
        mos("n", "Mbypass_b", 1300, 360, "0.5u", "0.13u", 1, "bypass", "window_late", "vss", "minimum logic"),
        mos("n", "Mbypass_c", 1560, 360, "0.5u", "0.13u", 1, "bypass", "pulse", "vss", "minimum logic"),
        mos("n", "Mbypass_n", 1820, 360, "0.5u", "0.13u", 1, "bypass_n", "bypass", "vss", "minimum logic"),
        mos("p", "Pbypass_n", 1820, 240, "1u", "0.13u", 1, "bypass_n", "bypass", "vdd", "minimum logic"),
    ]),
    ("diode and filter", 860, [
        mos("n", "Mdiode", 0, 860, "4u", "1u", 1, "iref", "vdiode", "diode_foot", "one mirror unit at the tail length"),
        mos("n", "Mdiode_foot", 0, 1000, "4u", "0.13u", 1, "diode_foot", "en_buf", "vss", "one unit of the tails' foot switch, so the mirror sees the same drop"),
        mos("n", "Mclose", 260, 860, "2u", "0.3u", 1, "iref", "en_buf", "vdiode", "closes the diode, no dc; l=0.3u has the lower vt"),
        mos("n", "Miref_pd", 520, 860, "0.5u", "0.13u", 1, "iref", "en_n", "vss", "small, power-down only"),
        mos("n", "Mdiode_pd", 780, 860, "0.5u", "0.13u", 1, "vdiode", "en_n", "vss", "small, power-down only"),
        res("Rtail", 1040, 800, "0.5e-6", "170e-6", "vdiode", "vbt",
            "about 500 kohm: with ctail a pole near 9 khz, so the mirror's noise is 40 db down at 1 mhz", "rhigh"),
        cap("Ctail", 1040, 1040, "146e-6", "146e-6", "vbt", "vss", "about 32 pf beside 2.6 pf of tail gates; its charge is what the fast charge delivers"),
        mos("n", "Mbypass", 1560, 860, "40u", "0.3u", 2, "vdiode", "bypass", "vbt", "l=0.3u for the lower vt; wide, so the diode's own 1/gm sets the bypass time constant"),
        mos("n", "Mbypass_dummy", 1820, 860, "20u", "0.3u", 1, "vbt", "bypass_n", "vbt", "half of mbypass, takes back its channel charge on ctail's side"),
        mos("n", "Mvbt_pd_a", 2080, 860, "1u", "0.13u", 1, "vbt", "en_n", "vbt_pd_mid", "stacked pair: holds vbt at vss in power-down, and its off leakage sees the stack"),
        mos("n", "Mvbt_pd_b", 2080, 1000, "1u", "0.13u", 1, "vbt_pd_mid", "en_n", "vss", "stacked pair"),
    ]),
    ("fast charge", 1320, [
        mos("p", "Pboost", 0, 1320, "72u", "0.13u", 18, "boost_source", "pulse_n", "vdd", "about 2 ma at 50 mv drop"),
        mos("n", "Mgate", 260, 1320, "1u", "0.3u", 1, "vdiode", "pulse_drive", "mirror_gate", "gate only, no dc; l=0.3u has the lower vt"),
        mos("n", "Mgate_pd", 520, 1320, "0.5u", "0.13u", 1, "mirror_gate", "pulse_n", "vss", "holds the mirror off"),
        mos("n", "Mmirror", 780, 1320, "8u", "2u", 2, "boost_gate", "mirror_gate", "mirror_foot",
            "two units at l=2u, matched to the replica rather than the diode; small, so its gate follows vdiode fast"),
        mos("n", "Mmirror_foot", 780, 1460, "8u", "0.13u", 2, "mirror_foot", "en_buf", "vss", "two units of the foot switch, as under the replica"),
        mos("n", "Mboost_pd", 1040, 1320, "0.5u", "0.13u", 1, "boost_gate", "pulse_n", "vss", "presets the boost gate low"),
        mos("p", "Pboost_in", 1300, 1320, "24u", "0.5u", 2, "boost_gate", "boost_gate", "boost_source", "wide, low vsg keeps the mirror drain up"),
        mos("p", "Pboost_out", 1560, 1320, "720u", "0.5u", 60, "replica", "boost_gate", "boost_source", "30 times the input, about 2 ma: 40% of the tail within 20 ns at ss"),
        mos("n", "Mreplica", 1820, 1320, "240u", "2u", 60, "replica", "replica", "replica_foot", "60 units of the mirror's device: lands vbt where they sink the boost current"),
        mos("n", "Mreplica_foot", 1820, 1460, "240u", "0.13u", 60, "replica_foot", "en_buf", "vss", "60 units of the foot switch"),
        mos("n", "Mreplica_sw", 2080, 1320, "120u", "0.3u", 6, "replica", "pulse_drive", "charge_mid", "l=0.3u for the lower vt, wide for a fast charge"),
        mos("n", "Mcharge_sw", 2340, 1320, "120u", "0.3u", 6, "charge_mid", "pulse_drive", "vbt", "second half of a t-switch, as wide"),
        mos("n", "Mcharge_hold", 2600, 1320, "1u", "0.13u", 1, "vdiode", "pulse_n", "charge_mid",
            "holds the t-switch's middle at vdiode once the charge ends, so no leakage crosses rtail"),
    ]),
]

lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {typed out by draw_bias.py} -300 -480 0 0 0.3 0.3 {}"]
ports = [("ipin.sym", "en"), ("iopin.sym", "iref"), ("opin.sym", "vbt"), ("iopin.sym", "vdd"), ("iopin.sym", "vss")]
body = []
label = 0
for index, (symbol, net) in enumerate(ports):
    label += 1
    body.append(f"C {{{symbol}}} -300 {-400 + 20 * index} 0 0 {{name=p{label} lab={net}}}")
for title, top, devices in groups:
    body.append(f"T {{{title}}} -80 {top - 340 if top == 0 else top - 120} 0 0 0.4 0.4 {{}}")
    for symbol, x, y, attrs, nets, why in devices:
        body.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, (dx, dy) in PINS[symbol].items():
            label += 1
            flip = 0 if dx < 0 else 1
            body.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=p{label} sig_type=std_logic lab={nets[pin]}}}")
        body.append(f"T {{{why}}} {x - 40} {y + 45} 0 0 0.15 0.15 {{}}")
open("altank_bias.sch", "w").write("\n".join(lines + body) + "\n")
