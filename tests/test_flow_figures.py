import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0199]   Number of violations = 3.
[INFO ANT-0002] Found 5 net violations.
[INFO ANT-0001] Found 9 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 4 pin violations.
"""

LYRDB = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space or notch = 0.18</description></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
  <category><name>M2Fil.h/k</name><description>Metal2 and Metal2:filler coverage ratio for any 800 x 800 um2 chip area</description></category>
 </categories>
 <items>
  <item><category>'M1.b'</category><values><value>edge</value></values></item>
  <item><category>'M1.j/k'</category><values><value>polygon</value></values></item>
  <item><category>'M2Fil.h/k'</category><values><value>polygon</value></values></item>
 </items>
</report-database>
"""

STA = {
    "slow": "setup_slack_ns 2.5\ncount_slack_ns 90.781\nhold_slack_ns 0.40\nslew_violations 1\n"
            "capacitance_violations 0\nfanout_violations 0\n",
    "fast": "setup_slack_ns -0.2\ncount_slack_ns 92.5\nhold_slack_ns 0.10\nslew_violations 0\n"
            "capacitance_violations 2\nfanout_violations 0\n",
}


def write_work(path, route=ROUTE_LOG, lyrdb=LYRDB, sta=STA):
    logs = path / "logs" / figures.STAGES
    reports = path / "reports" / figures.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(route)
    (reports / "6_drc.lyrdb").write_text(lyrdb)
    for corner, text in sta.items():
        (path / f"sta_{corner}.txt").write_text(text)
    return path


def test_known_answers(tmp_path):
    violations, slacks, count_slacks, counts = figures.figures(write_work(tmp_path))
    assert counts["route_drc"] == 3
    assert counts["antenna_nets"] == 2
    assert counts["klayout_drc"] == 1
    assert counts["klayout_density"] == 2
    assert violations == 3 + 2 + 1 + 1 + 2
    assert slacks == {"slow": pytest.approx(0.40), "fast": pytest.approx(-0.2)}
    assert count_slacks == {"slow": pytest.approx(90.781), "fast": pytest.approx(92.5)}


def test_printed_figures(tmp_path, capsys):
    assert figures.main(["figures.py", str(write_work(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["violations = 9", "slack_slow_ns = 0.400", "slack_fast_ns = -0.200",
                     "count_slack_slow_ns = 90.781", "count_slack_fast_ns = 92.500"]


@pytest.mark.parametrize("change", [
    {"route": "[INFO ANT-0002] Found 0 net violations.\n"},
    {"route": "[INFO DRT-0199]   Number of violations = 0.\n"},
    {"lyrdb": "<report-database><items>"},
    {"lyrdb": "<report-database><categories/></report-database>"},
    {"sta": {"slow": STA["slow"], "fast": "setup_slack_ns 1.0\n"}},
    {"sta": {"slow": STA["slow"], "fast": STA["fast"].replace("-0.2", "1e+30")}},
    {"sta": {"slow": STA["slow"].replace("0.40", "INF"), "fast": STA["fast"]}},
    {"sta": {"slow": STA["slow"].replace("0.40", "x"), "fast": STA["fast"]}},
    {"sta": {"slow": STA["slow"]}},
    {"sta": {"slow": STA["slow"].replace("count_slack_ns 90.781\n", ""), "fast": STA["fast"]}},
])
def test_broken_input_fails(tmp_path, capsys, change):
    work = write_work(tmp_path, **change)
    assert figures.main(["figures.py", str(work)]) == 1
    assert capsys.readouterr().out == ""
