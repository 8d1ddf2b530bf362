"""rk_buf_2 layout: two inverter stages, the second with 2 finger(s) (rukeep.families.buffer)."""
from rukeep.draw import draw_cell
from rukeep.families import buffer


def draw(ly):
    return draw_cell(ly, buffer("rk_buf_2", 2))
