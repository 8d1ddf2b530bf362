"""rk_nand3_1 layout: rukeep.families.nand."""
from rukeep.draw import draw_cell
from rukeep.families import nand


def draw(ly):
    return draw_cell(ly, nand("rk_nand3_1", "ABC"))
