"""rk_sighold layout: rukeep.families.bus_keeper."""
from rukeep.draw import draw_cell
from rukeep.families import bus_keeper


def draw(ly):
    return draw_cell(ly, bus_keeper("rk_sighold"))
