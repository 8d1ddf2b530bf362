"""rk_lbit layout: columns in rukeep.memcells.lbit."""
from rukeep.draw import draw_cell
from rukeep.memcells import lbit


def draw(ly):
    return draw_cell(ly, lbit())
