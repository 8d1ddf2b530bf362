"""rk_cam layout: columns in rukeep.memcells.cam."""
from rukeep.draw import draw_cell
from rukeep.memcells import cam


def draw(ly):
    return draw_cell(ly, cam())
