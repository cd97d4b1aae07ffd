import math

import pytest

from etalon.analysis import budget, conduction


def test_side_resistance_and_current_by_hand():
    # Q w L = 12 * 2 pi * 2.4 GHz * 3.2 nH = 579.06 ohm, in parallel with 50 ohm
    assert budget.side_resistance() == pytest.approx(50 * 579.058 / 629.058, rel=1e-5)
    # -3 dBm into 100 ohm: 0.3166 V peak differential, half on each side
    assert budget.side_swing(-3) == pytest.approx(math.sqrt(2 * 0.501187e-3 * 100) / 2, rel=1e-5)
    assert budget.pair_current(-3) == pytest.approx(0.15831 / 46.026, rel=1e-3)


def test_quad_current_at_120_degrees_by_hand():
    # I2/Imax 0.2757 and I0/Imax 0.2180 at 120 degrees, so the pair's 3.440 mA costs 2 x 2.720 mA
    assert budget.quad_current(-3, 120) == pytest.approx(2 * 3.440e-3 * 0.21803 / 0.27566, rel=2e-3)


@pytest.mark.parametrize("angle", [60.0, 141.0, 150.0, 300.0])
def test_angle_for_ratio_returns_the_angle(angle):
    assert budget.angle_for_ratio(budget.ratio(angle)) == pytest.approx(angle, abs=1e-6)


def test_implied_angle_sees_a_doubled_power():
    angle = budget.implied_angle(0.0, 10e-3)
    assert budget.implied_angle(10 * math.log10(4), 10e-3) < angle
    assert budget.ratio(angle) == pytest.approx(budget.pair_current(0.0) / 5e-3, rel=1e-9)


@pytest.mark.parametrize("value", [budget.ratio(1.0) * 1.001, budget.ratio(359.0) * 0.999, -1.0])
def test_ratio_past_either_end_stops(value):
    with pytest.raises(ValueError, match="outside"):
        budget.angle_for_ratio(value)


@pytest.mark.parametrize("call", [
    lambda: budget.side_resistance(load="abc"),
    lambda: budget.side_swing("nan dBm"),
    lambda: budget.side_resistance(q=0),
])
def test_garbled_input_stops(call):
    with pytest.raises(ValueError):
        call()


def test_cli_prints_the_budget(capsys):
    assert budget.main(["--simulated", "0.55", "10.0"]) == 0
    text = capsys.readouterr().out
    assert "side resistance 46.03 ohm" in text and "about" in text
    assert budget.main(["--simulated", "30", "1.0"]) == 1


def test_series_agrees_with_conduction():
    assert budget.ratio(150) == pytest.approx(conduction.harmonic(2, 150) / conduction.harmonic(0, 150))
