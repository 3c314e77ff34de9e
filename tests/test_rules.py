import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from layout import rules

# layer numbers written out by hand from the kit's layer table, so that a
# wrong lookup in the script fails these tests
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

# far corner, clean for both checks
BASE = [
    (ACTIV, (-300, -300, -299, -299)),
    (ACTIV, (-297, -300, -296, -299)),
    (PSD, (-297.5, -300.5, -295.5, -298.5)),
    (METAL1, (-300, -290, -299.84, -280)),
]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def write_gds(path, shapes, cell="altank_core", base=True):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in (BASE if base else []) + shapes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def measure(capsys, *argv):
    status = rules.main([str(arg) for arg in argv])
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in FIGURE.findall(out)}
    return status, figures, out


def expect(figures, lub, spacing):
    assert figures == {"lub_violations": lub, "spacing_violations": spacing, "violations": lub + spacing}


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.5, y - 0.5, x + 1.5, y + 1.5))]


def lines(layer, width_a, width_b, gap, run, x=0.0, overhang=0.0):
    return [
        (layer, (x, -overhang, x + width_a, run + overhang)),
        (layer, (x + width_a + gap, 0, x + width_a + gap + width_b, run)),
    ]


# latch-up

@pytest.mark.parametrize("gap, count", [
    (25.0, 1),
    (15.0, 0),
    (19.0, 0),
    (19.01, 1),
    (8.0, 0),
])
def test_lub_distance(tmp_path, capsys, gap, count):
    gds = write_gds(tmp_path / "a.gds", tie(0, 0) + [(ACTIV, (1 + gap, 0, 2 + gap, 1))])
    status, figures, out = measure(capsys, gds)
    assert status == 0
    expect(figures, count, 0)
    assert ("Activ N+ at (%.3f, 0.500) um" % (1.5 + gap) in out) == bool(count)


@pytest.mark.parametrize("dx, dy, count", [
    (15.0, 15.0, 1),
    (14.0, 14.0, 0),
    (19.4, 8.0, 1),
    (18.4, 7.6, 0),
])
def test_lub_off_axis(tmp_path, capsys, dx, dy, count):
    # far corner of the N+ area from the tie's corner: 21.2, 19.8, 20.98 and
    # 19.91 um; an octagon or a square reach would pass the first or third
    far = (ACTIV, (1 + dx - 0.5, 1 + dy - 0.5, 1 + dx, 1 + dy))
    gds = write_gds(tmp_path / "a.gds", tie(0, 0) + [far])
    status, figures, _ = measure(capsys, gds)
    assert status == 0
    expect(figures, count, 0)


@pytest.mark.parametrize("extra, far_layers, count", [
    ([(NWELL, (-2, -2, 3, 3))], [], 1),
    ([(PWELL_BLOCK, (-2, -2, 3, 3))], [], 1),
    ([], [(NWELL, (24, -2, 29, 3))], 0),
    ([], [(NSD_BLOCK, (25.5, -0.5, 27.5, 1.5))], 0),
    ([], [(PSD, (25.5, -0.5, 27.5, 1.5))], 0),
])
def test_lub_layers(tmp_path, capsys, extra, far_layers, count):
    # the tie is 15 um from the far area, so a well or block around the tie
    # removes it, and one around the far area makes it no N+ in the p-well
    shapes = tie(0, 0) + extra + [(ACTIV, (16, 0, 17, 1))] + far_layers
    shapes += [(ACTIV, (26, 0, 27, 1))] if far_layers else []
    gds = write_gds(tmp_path / "a.gds", shapes)
    status, figures, _ = measure(capsys, gds)
    assert status == 0
    expect(figures, count, 0)


def test_lub_counts_areas_not_edges(tmp_path, capsys):
    # the strip overlaps the square, so they form one N+ area
    shapes = tie(0, 0) + [
        (ACTIV, (30, 0, 40, 10)),
        (ACTIV, (0, 30, 1, 31)),
        (ACTIV, (10, 0, 50, 1)),
    ]
    gds = write_gds(tmp_path / "a.gds", shapes)
    status, figures, _ = measure(capsys, gds)
    assert status == 0
    expect(figures, 2, 0)


def test_lub_part_of_an_area_out_of_reach(tmp_path, capsys):
    # the kit's deck passes this strip, as part of it is within reach
    gds = write_gds(tmp_path / "a.gds", tie(0, 0) + [(ACTIV, (11, 0, 31, 1))])
    status, figures, out = measure(capsys, gds)
    assert status == 0
    expect(figures, 1, 0)
    assert "10.000 um2 of it lies beyond 20 um" in out


@pytest.mark.parametrize("place, count", [(25.0, 1), (15.0, 0)])
def test_lub_flattens_hierarchy(tmp_path, capsys, place, count):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("altank_core")
    leaf = layout.create_cell("nfet")
    leaf.shapes(layout.layer(*ACTIV)).insert(kdb.DBox(0, 0, 1, 1))
    top.insert(kdb.DCellInstArray(leaf.cell_index(), kdb.DTrans(1 + place, 0)))
    for layer, box in BASE + tie(0, 0):
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    gds = tmp_path / "a.gds"
    layout.write(str(gds))
    status, figures, _ = measure(capsys, gds)
    assert status == 0
    expect(figures, count, 0)


# spacing beside a wide line

@pytest.mark.parametrize("shapes, count", [
    (lines(METAL1, 0.5, 0.2, 0.20, 2), 1),
    (lines(METAL1, 0.5, 0.2, 0.22, 2), 0),
    (lines(METAL1, 0.5, 0.2, 0.20, 0.9), 0),
    (lines(METAL1, 0.3, 0.3, 0.20, 2), 0),
    (lines(METAL1, 0.5, 0.5, 0.20, 2), 1),
    (lines(METAL1, 12, 0.2, 0.5, 12), 1),
    (lines(METAL1, 12, 0.2, 0.6, 12), 0),
    (lines(METAL1, 12, 0.2, 0.5, 9.5, overhang=5), 0),
    (lines(METAL1, 10, 0.2, 0.5, 12), 0),
    (lines(METAL1_PIN, 0.5, 0.2, 0.20, 2), 0),
], ids=["violation", "twin", "short_run", "narrow", "both_wide",
        "f_violation", "f_twin", "f_short_run", "f_narrow", "pin"])
def test_metal1(tmp_path, capsys, shapes, count):
    gds = write_gds(tmp_path / "a.gds", shapes)
    status, figures, out = measure(capsys, gds)
    assert status == 0
    expect(figures, 0, count)


def test_metal1_location(tmp_path, capsys):
    gds = write_gds(tmp_path / "a.gds", lines(METAL1, 0.5, 0.2, 0.20, 2))
    _, _, out = measure(capsys, gds)
    assert "M1.e Metal1 at (0.600, 1.000) um: 0.200 um apart" in out


@pytest.mark.parametrize("layer", [METAL2, METAL3, METAL4, METAL5])
@pytest.mark.parametrize("width, gap, run, count", [
    (0.5, 0.22, 2, 1),
    (0.5, 0.24, 2, 0),
    (0.5, 0.22, 0.9, 0),
    (0.39, 0.22, 2, 0),
])
def test_metal_n(tmp_path, capsys, layer, width, gap, run, count):
    gds = write_gds(tmp_path / "a.gds", lines(layer, width, 0.2, gap, run, overhang=1))
    status, figures, _ = measure(capsys, gds)
    assert status == 0
    expect(figures, 0, count)


@pytest.mark.parametrize("width, gap, run, count", [
    (12, 0.5, 12, 1),
    (12, 0.6, 12, 0),
    (12, 0.5, 9.5, 0),
    (10, 0.5, 12, 0),
], ids=["violation", "twin", "short_run", "narrow"])
def test_metal2_wide(tmp_path, capsys, width, gap, run, count):
    # the wide line overhangs, so that a short run leaves it wide
    gds = write_gds(tmp_path / "a.gds", lines(METAL2, width, 0.2, gap, run, overhang=5))
    status, figures, out = measure(capsys, gds)
    assert status == 0
    expect(figures, 0, count)
    assert ("M2.f Metal2" in out) == bool(count)


@pytest.mark.parametrize("shapes, count", [
    (lines(TOPMETAL2, 8, 8, 4, 60), 1),
    (lines(TOPMETAL2, 8, 8, 5, 60), 0),
    (lines(TOPMETAL2, 8, 8, 4, 45, overhang=10), 0),
    (lines(TOPMETAL2, 5, 5, 4, 60), 0),
    (lines(TOPMETAL2, 8, 8, 4, 60) + [(IND, (-1, -1, 21, 61))], 0),
    (lines(TOPMETAL1, 8, 8, 4, 60), 0),
], ids=["violation", "twin", "short_run", "narrow", "inductor", "topmetal1"])
def test_topmetal2(tmp_path, capsys, shapes, count):
    gds = write_gds(tmp_path / "a.gds", shapes)
    status, figures, _ = measure(capsys, gds)
    assert status == 0
    expect(figures, 0, count)


def test_each_gap_once(tmp_path, capsys):
    # a 12 um line breaks M1.e and M1.f in the same gap, and a wide line
    # with a narrow one on each side has two gaps
    shapes = lines(METAL1, 12, 12, 0.2, 12)
    shapes += [
        (METAL1, (50, 0, 50.2, 2)),
        (METAL1, (50.4, 0, 50.9, 2)),
        (METAL1, (51.1, 0, 51.3, 2)),
    ]
    gds = write_gds(tmp_path / "a.gds", shapes)
    status, figures, out = measure(capsys, gds)
    assert status == 0
    expect(figures, 0, 3)
    assert "M1.e M1.f Metal1 at (12.100, 6.000) um" in out


def test_every_case_together(tmp_path, capsys):
    shapes = tie(0, 0) + [(ACTIV, (26, 0, 27, 1)), (ACTIV, (0, 16, 1, 17))]
    shapes += lines(METAL1, 0.5, 0.2, 0.20, 2, x=100)
    shapes += lines(METAL3, 0.5, 0.2, 0.22, 2, x=100)
    shapes += lines(METAL2, 12, 0.2, 0.5, 12, x=100)
    shapes += lines(TOPMETAL2, 8, 8, 4, 60, x=100)
    gds = write_gds(tmp_path / "a.gds", shapes)
    status, figures, _ = measure(capsys, gds)
    assert status == 0
    expect(figures, 1, 4)


def test_clean(tmp_path, capsys):
    shapes = tie(0, 0) + [(ACTIV, (16, 0, 17, 1))]
    shapes += lines(METAL1, 0.5, 0.2, 0.22, 2, x=100)
    shapes += lines(METAL3, 0.5, 0.2, 0.24, 2, x=100)
    shapes += lines(METAL2, 12, 0.2, 0.6, 12, x=100)
    shapes += lines(TOPMETAL2, 8, 8, 5, 60, x=100)
    gds = write_gds(tmp_path / "a.gds", shapes)
    status, figures, _ = measure(capsys, gds)
    assert status == 0
    expect(figures, 0, 0)


# inputs that cannot be measured

def garbled(path):
    good = write_gds(path.with_name("good.gds"), [])
    data = good.read_bytes()
    path.write_bytes(data[: len(data) // 2] + b"\x13\x37" * 40)
    return path


@pytest.mark.parametrize("make", [
    lambda path: path,
    lambda path: path.write_bytes(b"") or path,
    lambda path: path.write_text("HEADER 600\nBGNLIB\n") or path,
    garbled,
    lambda path: write_gds(path, [], base=False),
    lambda path: write_gds(path, [(METAL1, (0, 0, 1, 1))], base=False),
    lambda path: write_gds(path, [(ACTIV, (0, 0, 1, 1)), (TOPMETAL1, (0, 0, 9, 9))], base=False),
], ids=["missing", "empty_file", "text", "garbled", "empty_layout", "metal_only", "activ_only"])
def test_unreadable(tmp_path, capsys, make):
    gds = make(tmp_path / "a.gds")
    status, figures, out = measure(capsys, gds)
    assert status != 0
    assert figures == {}


def test_wrong_cell(tmp_path, capsys):
    gds = write_gds(tmp_path / "a.gds", [])
    status, figures, _ = measure(capsys, gds, "--cell", "nocell")
    assert status != 0
    assert figures == {}
    status, figures, _ = measure(capsys, gds, "--cell", "altank_core")
    assert status == 0
    expect(figures, 0, 0)


def test_two_top_cells(tmp_path, capsys):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name in ("altank_core", "spare"):
        cell = layout.create_cell(name)
        for layer, box in BASE:
            cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    gds = tmp_path / "a.gds"
    layout.write(str(gds))
    status, figures, _ = measure(capsys, gds)
    assert status != 0
    assert figures == {}
    status, figures, _ = measure(capsys, gds, "--cell", "spare")
    assert status == 0
    expect(figures, 0, 0)


def test_missing_kit(tmp_path, capsys, monkeypatch):
    gds = write_gds(tmp_path / "a.gds", [])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status, figures, _ = measure(capsys, gds)
    assert status != 0
    assert figures == {}


# command line

def test_command_line(tmp_path):
    gds = write_gds(tmp_path / "a.gds", lines(METAL1, 0.5, 0.2, 0.20, 2))
    run = subprocess.run([sys.executable, "layout/rules.py", str(gds)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(FIGURE.findall(run.stdout))
    assert figures == {"lub_violations": "0", "spacing_violations": "1", "violations": "1"}

    run = subprocess.run([sys.executable, "layout/rules.py", str(tmp_path / "none.gds")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert FIGURE.findall(run.stdout) == []
    assert "no such file" in run.stderr
