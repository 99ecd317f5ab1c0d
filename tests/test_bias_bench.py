import pytest

from sim import bias, spice

LOG = """ip1_low = 5.004210e-06
ip2_low = 5.004208e-06
imon_low = 4.980112e-06
own_low = 1.361200e-05
ip1_high = 9.961000e-06
ip2_high = 9.960900e-06
imon_high = 4.979900e-06
own_high = 1.362100e-05
"""


def test_operating_point_of_both_settings():
    op = bias.op_figures(spice.measures(LOG))
    assert op["low"]["ip1"] == pytest.approx(5.004210e-06)
    assert op["low"]["own"] == pytest.approx(1.3612e-05)
    assert op["high"]["ip2"] == pytest.approx(9.9609e-06)
    assert op["high"]["imon"] == pytest.approx(4.9799e-06)


@pytest.mark.parametrize("damage", ["ip2_high = 9.960900e-06\n", "imon_low = 4.980112e-06\n"])
def test_missing_figure_fails(damage):
    with pytest.raises(ValueError):
        bias.op_figures(spice.measures(LOG.replace(damage, "")))


def test_garbled_figure_fails():
    values = spice.measures(LOG)
    values["own_high"] = float("nan")
    with pytest.raises(ValueError):
        bias.op_figures(values)
