"""rk_fill_2 layout: 2 site(s) of rails, NWell, pSD, ThickGateOx and DigiBnd."""
from rukeep.draw import draw_fill


def draw(ly):
    return draw_fill(ly, "rk_fill_2", 2)
