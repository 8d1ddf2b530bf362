"""rk_foot layout: columns in rukeep.memcells.foot."""
from rukeep.draw import draw_cell
from rukeep.memcells import foot


def draw(ly):
    return draw_cell(ly, foot())
