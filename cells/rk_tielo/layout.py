"""rk_tielo layout (rukeep.families.tielo)."""
from rukeep.draw import draw_cell
from rukeep.families import tielo


def draw(ly):
    return draw_cell(ly, tielo("rk_tielo"))
