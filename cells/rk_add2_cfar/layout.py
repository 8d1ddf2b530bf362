"""rk_add2_cfar layout: two-bit dynamic adder, carry transistors next to the Req footer
(rukeep.adder_layout, carry="far")."""
from rukeep.adder_layout import draw as _draw


def draw(ly):
    return _draw(ly, "rk_add2_cfar", "far")
