"""rk_rdport layout: columns in rukeep.memcells.rdport."""
from rukeep.draw import draw_cell
from rukeep.memcells import rdport


def draw(ly):
    return draw_cell(ly, rdport())
