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
            found[fields[0]] = dict(nets=tuple(fields[1:5]),
                                   **{key: merge_fingers.value(text) for key, text in params.items()})
    return found


def test_fingers_merge_across_swapped_source_and_drain(tmp_path):
    merged = tmp_path / "merged.spice"
    merge_fingers.main(str(CASE), str(merged))
    found = devices(merged)
    main = found["X0"]
    assert main["nets"] == ("a", "g", "b", "vss")
    assert main["w"] == pytest.approx(6e-6)
    assert main["ng"] == 3
    assert main["l"] == pytest.approx(0.13e-6)
    # the swapped finger's drain area lands on net a's side
    assert main["ad"] == pytest.approx(3 * 0.38e-12)
    assert main["as"] == pytest.approx(3 * 0.40e-12)
    assert main["ps"] == pytest.approx(3 * 2.40e-6)


def test_other_gate_length_and_dummy_stay_apart(tmp_path):
    merged = tmp_path / "merged.spice"
    merge_fingers.main(str(CASE), str(merged))
    found = devices(merged)
    assert sorted(found) == ["X0", "X3", "X4", "X5"]
    assert found["X3"]["nets"] == ("a", "h", "b", "vss") and found["X3"]["ng"] == 1
    assert found["X4"]["l"] == pytest.approx(1e-6) and found["X4"]["w"] == pytest.approx(2e-6)
    assert found["X5"]["nets"] == ("vss",) * 4 and found["X5"]["w"] == pytest.approx(1e-6)


def test_capacitance_copied_unchanged(tmp_path):
    merged = tmp_path / "merged.spice"
    merge_fingers.main(str(CASE), str(merged))
    text = merged.read_text()
    for line in ("Cw0 a b 1.5e-15", "Cw1 a vss 2.25e-15", "X6 a b cap_cmim l=12.2u w=12.2u",
                 ".subckt cell a b g h vss", ".ends cell"):
        assert line in text.splitlines()


@pytest.mark.parametrize("content", [
    "",
    "X0 a g b vss sg13_lv_nmos w=2u l=0.13u\n",
    ".subckt cell a b\nX0 a g b vss sg13_lv_nmos l=0.13u\n.ends\n",
    ".subckt cell a b\nX0 a g b vss sg13_lv_nmos w=2u l=0.13u\n+ ad=1p\n.ends\n",
    ".subckt cell a b\nX0 a g b vss sg13_lv_nmos w=two l=0.13u\n.ends\n",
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
