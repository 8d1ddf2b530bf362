"""rk_mux2_1 layout: rukeep.families.mux2."""
from rukeep.draw import draw_cell
from rukeep.families import mux2


def draw(ly):
    return draw_cell(ly, mux2("rk_mux2_1"))
