"""rk_or2_1 layout: rukeep.families.or2."""
from rukeep.draw import draw_cell
from rukeep.families import or2


def draw(ly):
    return draw_cell(ly, or2("rk_or2_1"))
