import math

import pytest

from altank import band_margin_mhz, chosen_code, overlap_pct, pushing_mhz_per_v, range_pct

MHZ = 1e6


def mhz(*pairs):
    return {code: (low * MHZ, high * MHZ) for code, (low, high) in enumerate(pairs)}


def reversed_dict(ranges):
    return dict(reversed(list(ranges.items())))


# band coverage

def test_margin_lower_edge_binds():
    ranges = mhz((2470, 2600), (2420, 2520), (2370, 2460), (2300, 2410))
    assert band_margin_mhz(ranges) == pytest.approx(100.0, abs=1e-9)
    assert band_margin_mhz(reversed_dict(ranges)) == pytest.approx(100.0, abs=1e-9)


def test_margin_upper_edge_binds():
    ranges = mhz((2450, 2490), (2390, 2460))
    assert band_margin_mhz(ranges) == pytest.approx(6.5, abs=1e-9)
    assert band_margin_mhz(reversed_dict(ranges)) == pytest.approx(6.5, abs=1e-9)


def test_margin_ranges_that_touch():
    assert band_margin_mhz(mhz((2440, 2500), (2390, 2440))) == pytest.approx(10.0, abs=1e-9)


def test_margin_ignores_gap_outside_band():
    assert band_margin_mhz(mhz((2350, 2500), (2200, 2300))) == pytest.approx(16.5, abs=1e-9)


def test_gap_inside_band_rejected():
    ranges = mhz((2460, 2600), (2300, 2430))
    assert band_margin_mhz(ranges) == pytest.approx(-30.0, abs=1e-9)
    assert band_margin_mhz(reversed_dict(ranges)) == pytest.approx(-30.0, abs=1e-9)


def test_widest_gap_reported():
    ranges = mhz((2470, 2600), (2440, 2450), (2300, 2430))
    assert band_margin_mhz(ranges) == pytest.approx(-20.0, abs=1e-9)


def test_shortfall_at_edges():
    assert band_margin_mhz(mhz((2405, 2600))) == pytest.approx(-5.0, abs=1e-9)
    assert band_margin_mhz(mhz((2300, 2480))) == pytest.approx(-3.5, abs=1e-9)
    assert band_margin_mhz(mhz((2500, 2600))) == pytest.approx(-83.5, abs=1e-9)


def test_other_band():
    ranges = mhz((2300, 2500))
    assert band_margin_mhz(ranges, band=(2.35e9, 2.45e9)) == pytest.approx(50.0, abs=1e-9)


@pytest.mark.parametrize("ranges", [
    {},
    {0: (2.5e9, 2.4e9)},
    {0: (2.4e9, math.nan)},
    {0: (2.3e9, 2.6e9), 1: (2.45e9, 2.45e9)},
])
def test_bad_ranges(ranges):
    with pytest.raises(ValueError):
        band_margin_mhz(ranges)


# overlap of neighbouring codes

def test_overlap_smallest_pair():
    # pair 1-2 overlaps by 20 MHz, a quarter of code 2's 80 MHz range
    ranges = mhz((2500, 2600), (2440, 2530), (2380, 2460), (2300, 2410))
    assert overlap_pct(ranges) == pytest.approx(25.0, abs=1e-9)
    assert overlap_pct(reversed_dict(ranges)) == pytest.approx(25.0, abs=1e-9)


def test_overlap_negative_when_apart():
    ranges = mhz((2500, 2600), (2440, 2530), (2380, 2460), (2300, 2370))
    assert overlap_pct(ranges) == pytest.approx(-10 / 70 * 100, abs=1e-9)


def test_overlap_codes_out_of_order():
    ordered = mhz((2500, 2600), (2440, 2530), (2380, 2460), (2300, 2410))
    swapped = {0: ordered[0], 1: ordered[2], 2: ordered[1], 3: ordered[3]}
    assert overlap_pct(swapped) == pytest.approx(25.0, abs=1e-9)


def test_overlap_needs_two_codes():
    with pytest.raises(ValueError):
        overlap_pct(mhz((2400, 2500)))


# total range

def test_range_pct():
    ranges = mhz((2500, 2680), (2200, 2450))
    assert range_pct(ranges) == pytest.approx(480 / 2440 * 100, abs=1e-9)
    assert range_pct(reversed_dict(ranges)) == pytest.approx(480 / 2440 * 100, abs=1e-9)
    assert range_pct(ranges, centre=2.4e9) == pytest.approx(20.0, abs=1e-9)


# chosen code

def test_chosen_code_furthest_from_ends():
    # code 1 is nearer the target by centre, code 0 holds it further from its ends
    ranges = mhz((2400, 2500), (2430, 2450))
    assert chosen_code(ranges) == 0
    assert chosen_code(reversed_dict(ranges)) == 0


def test_chosen_code_lower_code():
    ranges = mhz((2430, 2550), (2380, 2460))
    assert chosen_code(ranges) == 1
    assert chosen_code(reversed_dict(ranges)) == 1


def test_chosen_code_other_target():
    assert chosen_code(mhz((2430, 2550), (2380, 2460)), target=2.50e9) == 0


def test_chosen_code_none_holds_target():
    with pytest.raises(ValueError, match="no code"):
        chosen_code(mhz((2450, 2600), (2300, 2440)))


# frequency pushing

def test_pushing_known_answer():
    assert pushing_mhz_per_v((1.15, 2.4400e9), (1.25, 2.4312e9)) == pytest.approx(-88.0, abs=1e-6)
    assert pushing_mhz_per_v((1.15, 2.4312e9), (1.25, 2.4400e9)) == pytest.approx(88.0, abs=1e-6)


def test_pushing_uses_the_step():
    assert pushing_mhz_per_v((1.175, 2.44e9), (1.225, 2.445e9)) == pytest.approx(100.0, abs=1e-6)


def test_pushing_rejects_bad_input():
    with pytest.raises(ValueError):
        pushing_mhz_per_v((1.25, 2.44e9), (1.15, 2.43e9))
    with pytest.raises(ValueError):
        pushing_mhz_per_v((1.2, 2.44e9), (1.2, 2.43e9))
    with pytest.raises(ValueError):
        pushing_mhz_per_v((1.15, float("nan")), (1.25, 2.43e9))
    with pytest.raises(ValueError):
        pushing_mhz_per_v((1.15, 0.0), (1.25, 2.43e9))
