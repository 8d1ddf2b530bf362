"""rk_dlhq_1 layout: rukeep.families.latch."""
from rukeep.draw import draw_cell
from rukeep.families import latch


def draw(ly):
    return draw_cell(ly, latch("rk_dlhq_1"))
