"""rk_add2_cnear layout: two-bit dynamic adder, carry transistors next to the precharged node
(rukeep.adder_layout, carry="near")."""
from rukeep.adder_layout import draw as _draw


def draw(ly):
    return _draw(ly, "rk_add2_cnear", "near")
