"""rk_nand2_2 layout: rukeep.families.nand2_x2."""
from rukeep.draw import draw_cell
from rukeep.families import nand2_x2


def draw(ly):
    return draw_cell(ly, nand2_x2("rk_nand2_2"))
