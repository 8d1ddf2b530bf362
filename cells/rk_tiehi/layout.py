"""rk_tiehi layout (rukeep.families.tiehi)."""
from rukeep.draw import draw_cell
from rukeep.families import tiehi


def draw(ly):
    return draw_cell(ly, tiehi("rk_tiehi"))
