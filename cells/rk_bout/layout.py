"""rk_bout layout: columns in rukeep.memcells.bout."""
from rukeep.draw import draw_cell
from rukeep.memcells import bout


def draw(ly):
    return draw_cell(ly, bout())
