import numpy as np
import pytest

from kakvolt.vbe import first_order_residue, read_card, vbe

CARD_TEXT = """* two cards, the first is read
.model npn13G2_NX_vbic npn
+ tnom = 27
+ is = '4.81E-17*(Nx*0.25)*vbic_is'
+ nf = 1.018
+ ea = 1.056
+ xis = 2.30
+ tnf = 0.00015
.model other npn
+ is = 1e-16
"""

# With NF = 1, no TNF and XIS = 1, V_BE of a PTAT current is a straight line in T,
# so a first-order reference leaves no residue.
LINEAR = {"is": 1e-17, "nf": 1.0, "ea": 1.1, "xis": 1.0, "tnf": 0.0, "tnom": 27.0}
TEMPS = np.arange(-40.0, 126.0, 5.0)


def test_card_values_and_nx_scaling():
    card = read_card(CARD_TEXT)
    assert card["is"] == pytest.approx(1.2025e-17)
    assert card["xis"] == 2.3 and card["ea"] == 1.056 and card["tnf"] == 1.5e-4


def test_vbe_at_the_nominal_temperature():
    card = dict(LINEAR, nf=1.0)
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    expected = thermal * np.log(1e-7 / 1e-17)
    assert vbe([27.0], [1e-7], card)[0] == pytest.approx(expected, rel=1e-9)


def test_vbe_falls_with_temperature():
    values = vbe([-40.0, 125.0], [1e-7, 1e-7], read_card(CARD_TEXT))
    assert values[0] > values[1] + 0.2


def test_straight_line_leaves_no_residue():
    assert first_order_residue(TEMPS, 70e-9, LINEAR) < 1e-9


def test_residue_scales_with_xis_less_one_and_with_gain():
    once = first_order_residue(TEMPS, 70e-9, dict(LINEAR, xis=2.0))
    twice = first_order_residue(TEMPS, 70e-9, dict(LINEAR, xis=3.0))
    assert once > 1e-3
    assert twice == pytest.approx(2 * once, rel=1e-3)
    assert first_order_residue(TEMPS, 70e-9, dict(LINEAR, xis=2.0), gain=1.2) == pytest.approx(1.2 * once)


def test_missing_or_garbled_card_fails():
    with pytest.raises(ValueError, match="no .model"):
        read_card("* nothing here\n")
    with pytest.raises(ValueError, match="lacks"):
        read_card(CARD_TEXT.replace("+ xis = 2.30\n", ""))
    with pytest.raises(ValueError, match="not a number"):
        read_card(CARD_TEXT.replace("ea = 1.056", "ea = high"))


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        vbe([27.0, 30.0], [1e-7], LINEAR)
    with pytest.raises(ValueError):
        vbe([27.0], [-1e-7], LINEAR)
    with pytest.raises(ValueError):
        first_order_residue(TEMPS[::-1], 70e-9, LINEAR)
