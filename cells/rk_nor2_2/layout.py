"""rk_nor2_2 layout: rukeep.families.nor2_x2."""
from rukeep.draw import draw_cell
from rukeep.families import nor2_x2


def draw(ly):
    return draw_cell(ly, nor2_x2("rk_nor2_2"))
