"""rk_and2_2 layout: rukeep.families.and2."""
from rukeep.draw import draw_cell
from rukeep.families import and2


def draw(ly):
    return draw_cell(ly, and2("rk_and2_2", 2))
