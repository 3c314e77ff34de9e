import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "sg13_lv_nmos" in fields:
            params = dict(field.split("=") for field in fields if "=" in field)
            found[fields[0]] = dict(nets=tuple(fields[1:5]), **params)
    return found


@pytest.fixture
def merged(tmp_path):
    path = tmp_path / "merged.spice"
    merge_fingers.main(str(CASE), str(path))
    return devices(path)


def test_fingers_merge_across_swapped_source_and_drain(merged):
    main = merged["X0"]
    assert main["nets"] == ("a", "g", "b", "vss")
    assert main["m"] == "5"
    assert (main["w"], main["l"]) == ("2u", "0.13u")


def test_junction_totals_kept(merged):
    # five fingers: drain areas 0.38, 0.38, 0.38 and 0.5 pm2 twice once the
    # swapped ones follow their nets, so the mean is 2.14 / 5
    main = merged["X0"]
    assert float(main["ad"]) == pytest.approx(0.428e-12, rel=1e-6)
    assert float(main["as"]) == pytest.approx(0.40e-12, rel=1e-6)
    assert float(main["pd"]) == pytest.approx(2.38e-6, rel=1e-6)
    assert float(main["ps"]) == pytest.approx(2.40e-6, rel=1e-6)


def test_other_gate_length_and_dummy_stay_apart(merged):
    assert sorted(merged) == ["X0", "X3", "X4", "X5"]
    assert merged["X3"]["nets"] == ("a", "h", "b", "vss") and merged["X3"]["m"] == "1"
    assert merged["X4"]["l"] == "1u" and merged["X4"]["m"] == "1"
    assert merged["X5"]["nets"] == ("vss",) * 4 and merged["X5"]["w"] == "1u"


def test_capacitance_copied_unchanged(tmp_path):
    path = tmp_path / "merged.spice"
    merge_fingers.main(str(CASE), str(path))
    lines = path.read_text().splitlines()
    for line in ("Cw0 a b 1.5e-15", "Cw1 a vss 2.25e-15", "X6 a b cap_cmim l=12.2u w=12.2u",
                 ".subckt cell a b g h vss", ".ends cell"):
        assert line in lines


def test_groups_restart_at_each_subcircuit(tmp_path):
    path = tmp_path / "merged.spice"
    merge_fingers.main(str(CASE.with_name("fingers_two_cells.spice")), str(path))
    cells, cell = {}, None
    for line in path.read_text().splitlines():
        fields = line.split()
        if line.startswith(".subckt"):
            cell = fields[1]
            cells[cell] = []
        elif fields and fields[0].startswith("X"):
            params = dict(field.split("=") for field in fields if "=" in field)
            cells[cell].append((fields[0], params.get("rfmode"), params["m"]))
    assert cells["first"] == [("X0", None, "2")]
    assert cells["second"] == [("X0", None, "3"), ("X3", "1", "2")]


@pytest.mark.parametrize("content", [
    "",
    "X0 a g b vss sg13_lv_nmos w=2u l=0.13u\n",
    ".subckt cell a b\nX0 a g b vss sg13_lv_nmos l=0.13u\n.ends\n",
    ".subckt cell a b\nX0 a g b vss sg13_lv_nmos w=2u l=0.13u\n+ ad=1p\n.ends\n",
    ".subckt cell a b\nX0 a g b vss sg13_lv_nmos w=2u l=0.13u m=0\n.ends\n",
    ".subckt cell a b\nX0 a g b vss sg13_lv_nmos w=2u l=0.13u ad=0.4x\n.ends\n",
    ".subckt cell a b\nCw0 a b 1f\n.ends\n",
])
def test_garbled_netlist_fails(tmp_path, content):
    source = tmp_path / "bad.spice"
    source.write_text(content)
    with pytest.raises(ValueError):
        merge_fingers.main(str(source), str(tmp_path / "merged.spice"))


def test_missing_file_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "merged.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "merged.spice").exists()
