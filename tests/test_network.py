import math

import pytest

from etalon.analysis import network


def test_paper_network_loss():
    # 10 log10(1/0.75) by hand
    assert network.loss_db() == pytest.approx(1.249, abs=5e-4)
    assert network.loss_db(0.5) == pytest.approx(3.0103, abs=1e-4)
    assert network.loss_db(1.0) == 0.0


def test_inverse():
    assert network.efficiency(network.loss_db(0.75)) == pytest.approx(0.75)
    assert network.efficiency(10.0) == pytest.approx(0.1)
    assert network.efficiency(0.0) == 1.0


@pytest.mark.parametrize("value", [0.0, 1.0001, -0.2, math.nan, math.inf, "most", None])
def test_bad_efficiency_stops(value):
    with pytest.raises(ValueError, match="network efficiency"):
        network.loss_db(value)


@pytest.mark.parametrize("value", [-0.01, math.nan, math.inf, "some"])
def test_bad_loss_stops(value):
    with pytest.raises(ValueError, match="network loss"):
        network.efficiency(value)


def test_cli(capsys):
    assert network.main([]) == 0
    assert "loss 1.249 dB" in capsys.readouterr().out
    assert network.main(["--efficiency", "0"]) == 2
