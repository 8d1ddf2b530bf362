"""rk_buf_4 layout: two inverter stages, the second with 4 finger(s) (rukeep.families.buffer)."""
from rukeep.draw import draw_cell
from rukeep.families import buffer


def draw(ly):
    return draw_cell(ly, buffer("rk_buf_4", 4))
