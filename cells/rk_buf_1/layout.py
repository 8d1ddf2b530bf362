"""rk_buf_1 layout: two inverter stages, the second with 1 finger(s) (rukeep.families.buffer)."""
from rukeep.draw import draw_cell
from rukeep.families import buffer


def draw(ly):
    return draw_cell(ly, buffer("rk_buf_1", 1))
