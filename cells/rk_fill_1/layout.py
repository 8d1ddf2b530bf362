"""rk_fill_1 layout: 1 site(s) of rails, NWell, pSD, ThickGateOx and DigiBnd."""
from rukeep.draw import draw_fill


def draw(ly):
    return draw_fill(ly, "rk_fill_1", 1)
