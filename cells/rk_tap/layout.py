"""rk_tap layout: substrate and NWell ties; the only tapped cell of the row."""
from rukeep.draw import draw_tap


def draw(ly):
    return draw_tap(ly, "rk_tap")
