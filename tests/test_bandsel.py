import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# two searches as the cosim wrapper dumps them: a good one, then one that fails
EVENTS_TEXT = """\
$timescale 1 ps $end
$var wire 1 ! code0 $end
$var wire 1 " code1 $end
$var wire 1 # hold $end
$var wire 1 $ level $end
$var wire 1 % req $end
$var wire 1 & done $end
$var wire 1 ' fail $end
$var wire 1 ( rst $end
$var wire 1 ) start $end
$var wire 1 * ack $end
$var wire 1 + drive $end
$var wire 1 , run $end
$var wire 1 - finished $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
0%
0&
0'
0(
0)
0*
0+
0,
0-
$end
#100
1,
#250000
1(
#1000000
1)
#1100000
0)
#1200000
1#
#2000000
1%
#3000000
1*
#5000000
0%
#6000000
0*
#6500000
1$
#7000000
1%
1+
#8000000
1*
#9000000
0%
#9500000
0*
0$
#10000000
1&
0#
1"
#20000000
1)
#20100000
0)
0&
#20200000
1#
#20300000
0"
#21000000
1*
#30000000
1&
1'
0#
1"
#31000000
1-
"""

# the code ranges in the form that the bench's .dc deck prints them
RANGES_TEXT = """\

Circuit: bandsel code ranges from the model

No. of Data Rows : 2
f_low_code0 = 2.5000000000e+00
f_high_code0 = 2.7000000000e+00
No. of Data Rows : 2
f_low_code1 = 2.4000000000e+00
f_high_code1 = 2.6000000000e+00
No. of Data Rows : 2
f_low_code2 = 2.3000000000e+00
f_high_code2 = 2.4500000000e+00
No. of Data Rows : 2
f_low_code3 = 2.2000000000e+00
f_high_code3 = 2.3500000000e+00
Note: Simulation executed from .control section
"""

spec = importlib.util.spec_from_file_location("bandsel", ROOT / "benches" / "bandsel.py")
bandsel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bandsel)


def reversed_dict(items):
    return dict(reversed(list(items.items())))


# counts

def test_band_edges_in_counts_of_the_product_window():
    assert bandsel.target_count(2.400e9, window=1024) == 4800
    assert bandsel.target_count(2.4418e9, window=1024) == 4884
    assert bandsel.target_count(2.4835e9, window=1024) == 4967


def test_fdiv_limit_needs_every_bit_of_the_count():
    limit = bandsel.target_count(16 * bandsel.FDIV_LIMIT, window=1024)
    assert limit == 5760
    assert 2 ** 12 <= limit < 2 ** 13
    assert 2 ** 12 <= bandsel.target_count(bandsel.LIMIT_CHANNEL, window=1024) < limit


def test_tolerance_in_hertz():
    assert bandsel.TOLERANCE * bandsel.count_hertz(1024) == pytest.approx(1e6)
    assert bandsel.TOLERANCE * bandsel.count_hertz(256) == pytest.approx(4e6)


def test_count_of_short_window():
    assert bandsel.count_of(2.4835e9, window=256) == pytest.approx(1241.75, abs=1e-9)
    assert bandsel.target_count(2.4835e9, window=256) == 1242


def test_margin_binds_on_nearer_end():
    assert bandsel.margin((100, 140), 130) == 10
    assert bandsel.margin((100, 140), 105) == 5
    assert bandsel.margin((100, 140), 150) == -10
    assert bandsel.margin((100, 140), 96) == -4


def test_best_choice_in_both_orders():
    spans = {0: (100, 140), 1: (90, 130)}
    assert bandsel.best_choice(spans, 120) == (0, 20)
    assert bandsel.best_choice(reversed_dict(spans), 120) == (0, 20)
    assert bandsel.best_choice(spans, 105) == (1, 15)
    assert bandsel.best_choice(reversed_dict(spans), 105) == (1, 15)


def test_best_choice_with_no_code_holding_fails():
    with pytest.raises(ValueError):
        bandsel.best_choice({0: (100, 140), 1: (90, 130)}, 150)


def test_choice_within_tolerance():
    spans = {0: (100, 140), 1: (102, 138), 2: (80, 137)}
    assert bandsel.choice_error(spans, 120, 0) is None
    assert bandsel.choice_error(spans, 120, 1) is None
    assert "best is code 0" in bandsel.choice_error(spans, 120, 2)
    assert bandsel.choice_error(reversed_dict(spans), 120, 1) is None


def test_choice_that_misses_the_target():
    spans = {0: (100, 140), 1: (121, 160)}
    assert "does not hold" in bandsel.choice_error(spans, 120, 1)


# ngspice output

def test_read_ranges():
    ranges = bandsel.read_ranges(RANGES_TEXT)
    assert ranges[0] == pytest.approx((2.5e9, 2.7e9))
    assert ranges[2] == pytest.approx((2.3e9, 2.45e9))
    assert ranges[3] == pytest.approx((2.2e9, 2.35e9))


def test_read_ranges_missing_code_fails():
    text = RANGES_TEXT.replace("f_high_code2", "f_hi_code2")
    with pytest.raises(bandsel.BenchError):
        bandsel.read_ranges(text)


def test_read_ranges_garbled_value_fails():
    text = RANGES_TEXT.replace("2.4000000000e+00", "2.4000000000e+0x")
    with pytest.raises(bandsel.BenchError):
        bandsel.read_ranges(text)


def test_read_vcd():
    traces = bandsel.read_vcd(EVENTS_TEXT)
    assert traces["req"][:3] == [(0.0, "0"), (pytest.approx(2e-6), "1"), (pytest.approx(5e-6), "0")]
    assert bandsel.rises(traces["done"]) == [pytest.approx(10e-6), pytest.approx(30e-6)]
    assert bandsel.code_at(traces, 9e-6) == 0
    assert bandsel.code_at(traces, 10e-6) == 2


def test_read_vcd_unknown_identifier_fails():
    with pytest.raises(bandsel.BenchError):
        bandsel.read_vcd(EVENTS_TEXT.replace("#8000000\n1*", "#8000000\n1?"))


def test_read_vcd_truncated_header_fails():
    text = EVENTS_TEXT
    with pytest.raises(bandsel.BenchError):
        bandsel.read_vcd(text[:text.index("$enddefinitions")])


def test_read_vcd_missing_signal_fails():
    with pytest.raises(bandsel.BenchError):
        bandsel.read_vcd(EVENTS_TEXT.replace(" ack ", " acknowledge "))


def test_searches():
    found = bandsel.searches(bandsel.read_vcd(EVENTS_TEXT))
    assert len(found) == 2
    first, second = found
    assert first["start"] == pytest.approx(1e-6) and first["done"] == pytest.approx(10e-6)
    assert (first["fail"], first["hold"], first["req"], first["code"]) == ("0", "0", "0", 2)
    assert second["start"] == pytest.approx(20e-6) and second["done"] == pytest.approx(30e-6)
    assert (second["fail"], second["hold"], second["code"]) == ("1", "0", 2)


def test_handshake_clean():
    assert bandsel.handshake_errors(bandsel.read_vcd(EVENTS_TEXT)) == []


def test_request_with_ack_high_found():
    # ack rises at 1.5 us and stays high through the first request
    text = EVENTS_TEXT.replace("#2000000\n1%", "#1500000\n1*\n#2000000\n1%")
    errors = bandsel.handshake_errors(bandsel.read_vcd(text))
    assert len(errors) == 1 and "2.000 us" in errors[0]


def test_code_change_during_request_found():
    text = EVENTS_TEXT.replace("#8000000\n1*", "#8000000\n1*\n1!")
    errors = bandsel.handshake_errors(bandsel.read_vcd(text))
    assert len(errors) == 1 and "code0" in errors[0]


def test_checks_of_a_search():
    first, second = bandsel.searches(bandsel.read_vcd(EVENTS_TEXT))
    spans = {0: (100, 140), 1: (90, 130), 2: (110, 160), 3: (60, 100)}
    assert bandsel.check_search(first, spans, 130, bound=20e-6) == []
    assert len(bandsel.check_search(first, spans, 130, bound=5e-6)) == 1
    assert bandsel.check_abort(second, 2, bound=20e-6) == []
    assert len(bandsel.check_abort(second, 1, bound=20e-6)) == 1
    assert len(bandsel.check_abort(first, 2, bound=20e-6)) == 1


def test_search_without_done_is_a_failure():
    text = EVENTS_TEXT.replace("#30000000\n1&", "#30000000\n0&")
    second = bandsel.searches(bandsel.read_vcd(text))[1]
    assert second["done"] is None
    assert len(bandsel.check_abort(second, 2, bound=20e-6)) == 1


# reset test and bounds

def test_read_reset():
    text = "reset_samples = 10\nreset_cut_hold = 1\nreset_unknowns = 3\nreset_test_end\n"
    assert bandsel.read_reset(text) == 3


def test_read_reset_unfinished_fails():
    with pytest.raises(bandsel.BenchError):
        bandsel.read_reset("reset_cut_hold = 1\nreset_unknowns = 0\n")


def test_read_reset_without_cut_search_fails():
    with pytest.raises(bandsel.BenchError):
        bandsel.read_reset("reset_cut_hold = 0\nreset_unknowns = 0\nreset_test_end\n")


def test_search_bound():
    parameters = {"TIMEOUT_IDLE": 256, "TIMEOUT_SETTLE": 2048, "TIMEOUT_RELEASE": 256,
                  "RETURN_CYCLES": 8}
    assert bandsel.search_bound(parameters, window=256) == pytest.approx(22672 / 32e6)


def test_rtl_parameters(tmp_path):
    source = tmp_path / "counter.sv"
    source.write_text("parameter int TIMEOUT_IDLE = 100,\nparameter int TIMEOUT_SETTLE = 2000,\n"
                      "parameter int TIMEOUT_RELEASE = 300,\nparameter int RETURN_CYCLES = 8\n")
    assert bandsel.rtl_parameters(source) == {"TIMEOUT_IDLE": 100, "TIMEOUT_SETTLE": 2000,
                                             "TIMEOUT_RELEASE": 300, "RETURN_CYCLES": 8}
    source.write_text("parameter int TIMEOUT_IDLE = 100\n")
    with pytest.raises(bandsel.BenchError):
        bandsel.rtl_parameters(source)


# runs

def test_plan_judges_band_edges_and_fdiv_limit_at_the_product_window():
    jobs = bandsel.plan()
    assert bandsel.WINDOW == 1024
    for name in bandsel.SETS:
        for channel in (2.400e9, 2.4835e9):
            assert (name, channel, "normal", 1, 1024) in jobs.values()
    assert (bandsel.LIMIT, bandsel.LIMIT_CHANNEL, "normal", 1, 1024) in jobs.values()
    assert {case for _, _, case, _, _ in jobs.values()} >= set(bandsel.FAULT_CASES)
    windows = [window for *_, window in jobs.values()]
    assert windows == sorted(windows, reverse=True)


def test_limit_source_reaches_fdiv_limit_at_code_0_only():
    line, = bandsel.source_lines(bandsel.LIMIT)
    assert line.startswith("bvco freq 0 v = 2.88 ")
    assert bandsel.supply(bandsel.LIMIT) == bandsel.LIMIT_VDD
    # the source's own formula, in GHz, at each code and tune end
    top = 16 * bandsel.FDIV_LIMIT
    spans = {code: (top - code * bandsel.LIMIT_STEP - bandsel.LIMIT_SPAN, top - code * bandsel.LIMIT_STEP)
             for code in range(4)}
    holding = [code for code, span in spans.items() if bandsel.margin(span, bandsel.LIMIT_CHANNEL) >= 0]
    assert holding == [0]
    assert bandsel.margin(spans[0], bandsel.LIMIT_CHANNEL) > bandsel.TOLERANCE * bandsel.count_hertz(1024)


def test_search_deck_of_the_limit_case_has_no_model():
    deck = bandsel.search_deck(bandsel.LIMIT, "normal", 5740, 1e-3, window=1024)
    assert "bvco freq 0" in deck and ".model vco" not in deck
    deck = bandsel.search_deck("tt", "outside", 4800, 1e-3, window=1024)
    assert "nvco vtune b1 b0 freq amp vco" in deck
    assert f'"+next_{bandsel.target_count(bandsel.OUTSIDE, 1024)}"' in deck


def test_run_problems_of_a_fault_case():
    traces = bandsel.read_vcd(EVENTS_TEXT)
    spans = {0: (100, 140), 1: (90, 130), 2: (110, 160), 3: (60, 100)}
    assert bandsel.run_problems("stuck", traces, spans, 130, bound=20e-6) == []
    problems = bandsel.run_problems("normal", traces, spans, 130, bound=20e-6)
    assert problems == ["2 searches started, 1 expected"]
    # the first search ends on code 2, which does not hold a target of 100
    problems = bandsel.run_problems("stuck", traces, spans, 100, bound=20e-6)
    assert len(problems) == 1 and problems[0].startswith("first search: code 2")


def test_run_problems_of_a_reset_case():
    traces = bandsel.read_vcd(EVENTS_TEXT)
    spans = {0: (100, 140), 1: (90, 130), 2: (110, 160), 3: (60, 100)}
    problems = bandsel.run_problems("reset", traces, spans, 130, bound=20e-6)
    assert "the search cut by reset raised done" in problems
    assert "fail is 1 at done" in problems


def test_run_problems_unfinished_run():
    text = EVENTS_TEXT.replace("#31000000\n1-", "#31000000\n0-")
    traces = bandsel.read_vcd(text)
    spans = {0: (100, 140), 1: (90, 130), 2: (110, 160), 3: (60, 100)}
    assert "the run's sequence did not finish" in bandsel.run_problems("stuck", traces, spans, 130, 20e-6)
