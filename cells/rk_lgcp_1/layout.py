"""rk_lgcp_1 layout: rukeep.families.clock_gate."""
from rukeep.draw import draw_cell
from rukeep.families import clock_gate


def draw(ly):
    return draw_cell(ly, clock_gate("rk_lgcp_1"))
