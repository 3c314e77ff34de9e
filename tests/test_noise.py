import math

import pytest

from altank import pn_estimate_dbc
from altank.noise import tail_noise_groups


def test_known_estimate():
    # 1.380649e-23 * 300.15 * 4 * 2.5 / 0.5 * 2440**2
    assert pn_estimate_dbc(4.0, 1.5, 1.0, 2.44e9) == pytest.approx(-123.0677, abs=1e-3)


def test_known_estimate_cold():
    # 1.380649e-23 * 233.15 * 6 * 3 / 0.32 * 2441.8**2
    result = pn_estimate_dbc(6.0, 2.0, 0.8, 2.4418e9, offset_hz=1e6, temp_c=-40)
    assert result == pytest.approx(-119.6674, abs=1e-3)


def test_scaling():
    base = pn_estimate_dbc(4.0, 1.5, 1.0, 2.44e9)
    six_db = 20 * math.log10(2)
    assert pn_estimate_dbc(4.0, 1.5, 2.0, 2.44e9) == pytest.approx(base - six_db, abs=1e-9)
    assert pn_estimate_dbc(4.0, 1.5, 1.0, 2.44e9, offset_hz=2e6) == pytest.approx(base - six_db, abs=1e-9)
    assert pn_estimate_dbc(8.0, 1.5, 1.0, 2.44e9) == pytest.approx(base + six_db / 2, abs=1e-9)


@pytest.mark.parametrize("args", [
    (0.0, 1.5, 1.0, 2.44e9),
    (4.0, -1.0, 1.0, 2.44e9),
    (4.0, 1.5, 0.0, 2.44e9),
    (4.0, 1.5, 1.0, math.nan),
])
def test_bad_input(args):
    with pytest.raises(ValueError):
        pn_estimate_dbc(*args)


def test_tail_noise_groups_counts_device_totals_once():
    text = "\n".join([
        "onoise_n.xref.xout.nsg13_lv_pmos = 3.0e-12",
        "onoise_n.xref.xout.nsg13_lv_pmos_flicker = 2.0e-12",
        "onoise_n.xbias.xrtail.nr1 = 4.0e-12",
        "onoise_n.xbias.xmdiode.nsg13_lv_nmos = 1.0e-12",
        "onoise_n.xcore.x12.nsg13_lv_nmos = 12.0e-12",
        "onoise_spectrum = 1.3e-11",
    ])
    total, power = tail_noise_groups(text, ["x12"])
    assert total == pytest.approx(13e-12)
    assert power["reference"] == pytest.approx(9e-24)
    assert power["filter_resistor"] == pytest.approx(16e-24)
    assert power["mirror"] == pytest.approx(1e-24)
    assert power["tail"] == pytest.approx(144e-24)


def test_tail_noise_groups_rejects_a_printout_that_does_not_add_up():
    text = "onoise_n.xcore.x12.nsg13_lv_nmos = 1.0e-12\nonoise_spectrum = 2.0e-12\n"
    with pytest.raises(ValueError):
        tail_noise_groups(text, ["x12"])
