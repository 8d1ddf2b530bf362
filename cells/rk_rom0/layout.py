"""rk_rom0 layout: columns in rukeep.memcells.rom."""
from rukeep.draw import draw_cell
from rukeep.memcells import rom


def draw(ly):
    return draw_cell(ly, rom("rk_rom0", 0))
