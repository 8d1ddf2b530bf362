"""rk_dfrbp_1 layout: rukeep.families.flip_flop."""
from rukeep.draw import draw_cell
from rukeep.families import flip_flop


def draw(ly):
    return draw_cell(ly, flip_flop("rk_dfrbp_1"))
