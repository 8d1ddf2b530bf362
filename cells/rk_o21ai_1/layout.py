"""rk_o21ai_1 layout: rukeep.families.o21ai."""
from rukeep.draw import draw_cell
from rukeep.families import o21ai


def draw(ly):
    return draw_cell(ly, o21ai("rk_o21ai_1"))
