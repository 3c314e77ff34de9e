import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tank_balance  # noqa: E402

CASE = Path(__file__).parent / "cases" / "tank_balance.spice"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def run(capsys, *argv):
    status = tank_balance.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_totals_leave_out_devices_other_cells_and_the_mutual(capsys):
    status, out, _ = run(capsys, CASE)
    assert status == 0
    figures = {name: float(value) for name, value in FIGURE.findall(out)}
    assert figures["tankp_ff"] == pytest.approx(60.0 + 10.5 + 1.8)
    assert figures["tankn_ff"] == pytest.approx(59.5 + 0.5 + 10.5 + 1.7)
    assert figures["imbalance_pct"] == pytest.approx(0.1 / 72.2 * 100, rel=1e-3)
    assert "mutual tankp to tankn, left out of both: 9.273 fF" in out


def test_only_the_three_figures_look_like_figures(capsys):
    _, out, _ = run(capsys, CASE)
    assert [name for name, _ in FIGURE.findall(out)] == ["tankp_ff", "tankn_ff", "imbalance_pct"]
    rows = {line.split()[0]: [float(field) for field in line.split()[1:]]
            for line in out.splitlines() if line.split() and line.split()[0] in ("vss", "vtune", "sw0a", "sw0b")}
    assert rows["vss"] == pytest.approx([60.0, 60.0, 0.0])
    assert rows["vtune"] == pytest.approx([10.5, 10.5, 0.0])
    assert rows["sw0a"] == pytest.approx([1.8, 0.0, 1.8])
    assert rows["sw0b"] == pytest.approx([0.0, 1.7, -1.7])


def test_reads_the_netlist_that_signoff_gives(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASE))
    status, out, _ = run(capsys)
    assert status == 0
    assert f"netlist {CASE.resolve()}" in out


def test_a_netlist_without_wiring_fails(capsys, tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt altank_core tankp tankn vss\n"
                         "xfixp tankp tankn cap_cmim w=12.0e-6 l=12.0e-6\n.ends\n")
    status, out, err = run(capsys, schematic)
    assert status == 1
    assert "no capacitor on tankp" in err
    assert "=" not in out


def test_one_tank_net_without_wiring_fails(capsys, tmp_path):
    netlist = tmp_path / "half.spice"
    netlist.write_text(".subckt altank_core tankp tankn vss\nC0 tankp vss 1f\n.ends\n")
    status, _, err = run(capsys, netlist)
    assert status == 1
    assert "no capacitor on tankn" in err


@pytest.mark.parametrize("line, message", [
    ("C9 tankp vss", "needs two nets and a value"),
    ("C9 tankp vss 1q", "cannot read the value"),
    ("+ 1f", "continuation lines"),
])
def test_an_unread_line_fails(capsys, tmp_path, line, message):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(CASE.read_text().replace("C8 vtune vss 3f", line))
    status, out, err = run(capsys, netlist)
    assert status == 1
    assert message in err
    assert "imbalance_pct" not in out


def test_a_missing_cell_or_file_fails(capsys, tmp_path):
    status, _, err = run(capsys, CASE, "--cell", "nokit_core")
    assert status == 1
    assert "no subcircuit nokit_core" in err
    status, _, err = run(capsys, tmp_path / "absent.spice")
    assert status == 1


def test_no_netlist_at_all_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    status, _, err = run(capsys)
    assert status == 1
    assert "SIGNOFF_NETLIST" in err
