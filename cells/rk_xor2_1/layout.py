"""rk_xor2_1 layout: rukeep.families.xor2."""
from rukeep.draw import draw_cell
from rukeep.families import xor2


def draw(ly):
    return draw_cell(ly, xor2("rk_xor2_1"))
