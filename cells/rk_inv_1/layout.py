"""rk_inv_1 layout: 1 inverter finger(s) on the row template (rukeep.families.inverter)."""
from rukeep.draw import draw_cell
from rukeep.families import inverter


def draw(ly):
    return draw_cell(ly, inverter("rk_inv_1", 1))
