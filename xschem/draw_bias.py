# writes altank_bias.sch from the device table below
NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
RPPD = "sg13g2_pr/rppd.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
PINS = {
    NMOS: {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    PMOS: {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    RPPD: {"p": (0, -30), "m": (0, 30)},
    CMIM: {"c0": (0, -30), "c1": (0, 30)},
}

def mos(kind, name, x, y, w, l, ng, d, g, s, why):
    sym = NMOS if kind == "n" else PMOS
    b = "vss" if kind == "n" else "vdd"
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    attrs = f"name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X"
    return (sym, x, y, attrs, {"d": d, "g": g, "s": s, "b": b}, why)

def res(name, x, y, w, l, p, m, why):
    attrs = f"name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1"
    return (RPPD, x, y, attrs, {"p": p, "m": m}, why)

def cap(name, x, y, w, l, c0, c1, why):
    attrs = f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X"
    return (CMIM, x, y, attrs, {"c0": c0, "c1": c1}, why)

groups = [
    ("enable and one-shot", 0, [
        mos("n", "Men_n", 0, 0, "0.5u", "0.13u", 1, "en_n", "en", "vss", "minimum logic"),
        mos("p", "Pen_n", 0, -120, "1u", "0.13u", 1, "en_n", "en", "vdd", "minimum logic"),
        mos("n", "Men_buf", 260, 0, "0.5u", "0.13u", 1, "en_buf", "en_n", "vss", "minimum logic"),
        mos("p", "Pen_buf", 260, -120, "1u", "0.13u", 1, "en_buf", "en_n", "vdd", "minimum logic"),
        res("Rdelay", 520, -60, "0.5e-6", "45e-6", "en_n", "delay", "about 23 kohm with cdelay sets a one-shot of 18 ns (ff, bcs) to 30 ns (ss, wcs)"),
        cap("Cdelay", 520, 120, "30e-6", "30e-6", "delay", "vss", "about 1.35 pf"),
        mos("n", "Mlate", 780, 0, "0.5u", "0.13u", 1, "en_late", "delay", "vss", "minimum logic"),
        mos("p", "Plate", 780, -120, "1u", "0.13u", 1, "en_late", "delay", "vdd", "minimum logic"),
        mos("p", "Ppulse_a", 1040, -240, "2u", "0.13u", 1, "pulse_mid", "en_n", "vdd", "series pair, twice the width"),
        mos("p", "Ppulse_b", 1040, -120, "2u", "0.13u", 1, "pulse", "en_late", "pulse_mid", "series pair, twice the width"),
        mos("n", "Mpulse_a", 1040, 0, "0.5u", "0.13u", 1, "pulse", "en_n", "vss", "minimum logic"),
        mos("n", "Mpulse_b", 1300, 0, "0.5u", "0.13u", 1, "pulse", "en_late", "vss", "minimum logic"),
        mos("n", "Mpulse_n", 1560, 0, "0.5u", "0.13u", 1, "pulse_n", "pulse", "vss", "minimum logic"),
        mos("p", "Ppulse_n", 1560, -120, "1u", "0.13u", 1, "pulse_n", "pulse", "vdd", "minimum logic"),
    ]),
    ("diode and filter", 500, [
        mos("n", "Mdiode", 0, 500, "4u", "1u", 1, "iref", "vdiode", "diode_foot", "one mirror unit at the tail length"),
        mos("n", "Mdiode_foot", 0, 640, "4u", "0.13u", 1, "diode_foot", "en_buf", "vss", "one unit of the tails' foot switch, so the mirror sees the same drop"),
        mos("n", "Mclose", 260, 500, "2u", "0.3u", 1, "iref", "en_buf", "vdiode", "closes the diode, no dc; l=0.3u has the lower vt"),
        mos("n", "Miref_pd", 520, 500, "0.5u", "0.13u", 1, "iref", "en_n", "vss", "small, power-down only"),
        mos("n", "Mdiode_pd", 780, 500, "0.5u", "0.13u", 1, "vdiode", "en_n", "vss", "small, power-down only"),
        res("Rfilter", 1040, 500, "1e-6", "2e-6", "vdiode", "vfilter", "about 600 ohm, settling tau near 10 ns with the diode's 1/gm"),
        mos("n", "Mfilter", 1300, 500, "20u", "0.3u", 1, "vfilter", "pulse_n", "vbt", "l=0.3u for the lower vt, under 600 ohm at ss cold"),
        mos("n", "Mdummy", 1560, 500, "20u", "0.3u", 1, "vfilter", "pulse", "vfilter", "same as mfilter, cancels its channel charge"),
        cap("Cfilter", 1820, 500, "14e-6", "14e-6", "vbt", "vss", "0.3 pf beside about 2 pf of tail gates"),
        mos("n", "Mvbt_pd", 2080, 500, "1u", "0.13u", 1, "vbt", "en_n", "vss", "discharges a few pf at power-down"),
    ]),
    ("fast charge", 880, [
        mos("p", "Pboost", 0, 880, "24u", "0.13u", 6, "boost_source", "pulse_n", "vdd", "500 ua at about 50 mv drop"),
        mos("n", "Mgate", 260, 880, "1u", "0.3u", 1, "vdiode", "pulse", "mirror_gate", "gate only, no dc; l=0.3u has the lower vt"),
        mos("n", "Mgate_pd", 520, 880, "0.5u", "0.13u", 1, "mirror_gate", "pulse_n", "vss", "holds the mirror off"),
        mos("n", "Mmirror", 780, 880, "8u", "1u", 2, "boost_gate", "mirror_gate", "vss", "two units, 100 ua"),
        mos("n", "Mboost_pd", 1040, 880, "0.5u", "0.13u", 1, "boost_gate", "pulse_n", "vss", "presets the boost gate low"),
        mos("p", "Pboost_in", 1300, 880, "48u", "0.5u", 4, "boost_gate", "boost_gate", "boost_source", "wide, low vsg keeps the mirror drain up"),
        mos("p", "Pboost_out", 1560, 880, "158u", "0.5u", 16, "replica", "boost_gate", "boost_source",
            "3.3 times the input: 4 times landed the tail 2 to 18% high, worst at ff and 1.32 V,\n"
            "where the mirror's drain sits highest; now 1 to 15% low"),
        mos("n", "Mreplica", 1820, 880, "32u", "1u", 8, "replica", "replica", "replica_foot", "eight units at eight times iref"),
        mos("n", "Mreplica_foot", 1820, 1020, "32u", "0.13u", 8, "replica_foot", "en_buf", "vss", "eight units of the foot switch, as under the main diode"),
        mos("n", "Mreplica_sw", 2080, 880, "20u", "0.3u", 1, "replica", "pulse", "vbt", "l=0.3u for the lower vt, wide for a fast charge"),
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
