"""rk_prech layout: columns in rukeep.memcells.prech."""
from rukeep.draw import draw_cell
from rukeep.memcells import prech


def draw(ly):
    return draw_cell(ly, prech())
