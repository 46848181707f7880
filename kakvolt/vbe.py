"""V_BE(T) of an npn13G2 unit from its model card, and the residue it leaves in a first-order reference."""

import re

import numpy as np

from kakvolt.measure import _scalar, _strictly_increasing, _vector

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_C = 273.15
CARD_PARAMETERS = ("is", "nf", "ea", "xis", "tnf", "tnom")


def read_card(text, model="npn13G2_NX_vbic"):
    """The temperature parameters of one .model card, with IS for Nx = 1 (the card scales it by Nx*0.25)."""
    match = re.search(rf"^\.model\s+{re.escape(model)}\s+npn\b(.*?)(?=^\.|\Z)", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no .model {model} in the card")
    card = {}
    for name, value in re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", match.group(1), re.M):
        card[name.lower()] = value.strip("'")
    missing = [name for name in CARD_PARAMETERS if name not in card]
    if missing:
        raise ValueError(f".model {model} lacks {', '.join(missing)}")
    values = {}
    for name in CARD_PARAMETERS:
        text_value = card[name]
        if name == "is":
            # '4.81E-17*(Nx*0.25)*vbic_is' at Nx = 1 and the typical vbic_is of 1
            text_value = text_value.split("*")[0]
        try:
            values[name] = float(text_value)
        except ValueError:
            raise ValueError(f".model {model}: {name} = {card[name]!r} is not a number") from None
    values["is"] *= 0.25
    return values


def vbe(temps_c, current_a, card):
    """V_BE at each temperature for the collector currents given, by the VBIC temperature law.

    IS(T) = IS·((T/T0)^XIS·exp(-EA·(1 - T/T0)/V_T))^(1/NF), NF(T) = NF·(1 + TNF·(T - T0)),
    V_BE = NF(T)·V_T·ln(I_C/IS(T)).
    """
    temps_c = _vector("temps_c", temps_c)
    current_a = _vector("current_a", current_a)
    if current_a.size != temps_c.size or np.any(current_a <= 0):
        raise ValueError("current_a: one positive current per temperature")
    kelvin = temps_c + ZERO_C
    nominal = card["tnom"] + ZERO_C
    thermal = BOLTZMANN * kelvin / CHARGE
    ratio = kelvin / nominal
    saturation = card["is"] * (ratio ** card["xis"] * np.exp(-card["ea"] * (1 - ratio) / thermal)) ** (1 / card["nf"])
    emission = card["nf"] * (1 + card["tnf"] * (kelvin - nominal))
    return emission * thermal * np.log(current_a / saturation)


def first_order_residue(temps_c, current_27c_a, card, gain=1.0, mid_c=None):
    """Box size of V_BE plus the PTAT term that zeroes its slope at mid range, times gain, in volts.

    The unit's current is PTAT, as Q2's is in the core, and the PTAT term is the straight
    line through zero kelvin that the first-order reference adds.
    """
    temps_c = _vector("temps_c", temps_c)
    _strictly_increasing("temps_c", temps_c)
    current_27c_a = _scalar("current_27c_a", current_27c_a)
    gain = _scalar("gain", gain)
    mid_c = (temps_c[0] + temps_c[-1]) / 2 if mid_c is None else _scalar("mid_c", mid_c)

    def reference(temps, slope):
        current = current_27c_a * (temps + ZERO_C) / (27 + ZERO_C)
        return vbe(temps, current, card) + slope * (temps + ZERO_C)

    step = 0.01
    around = np.array([mid_c - step, mid_c + step])
    slope_vbe = np.diff(reference(around, 0.0))[0] / (2 * step)
    vref = reference(temps_c, -slope_vbe) * gain
    return float(np.max(vref) - np.min(vref))
