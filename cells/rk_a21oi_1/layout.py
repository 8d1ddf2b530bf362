"""rk_a21oi_1 layout: rukeep.families.a21oi."""
from rukeep.draw import draw_cell
from rukeep.families import a21oi


def draw(ly):
    return draw_cell(ly, a21oi("rk_a21oi_1"))
