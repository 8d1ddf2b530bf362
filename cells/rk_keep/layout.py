"""rk_keep layout: columns in rukeep.memcells.keep."""
from rukeep.draw import draw_cell
from rukeep.memcells import keep


def draw(ly):
    return draw_cell(ly, keep())
