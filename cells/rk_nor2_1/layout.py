"""rk_nor2_1 layout: rukeep.families.nor."""
from rukeep.draw import draw_cell
from rukeep.families import nor


def draw(ly):
    return draw_cell(ly, nor("rk_nor2_1", "AB"))
