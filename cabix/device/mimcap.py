from dataclasses import dataclass

from cabix.device.via import cut_positions
from cabix.pdk.sky130 import nm, rule


@dataclass
class MimCap:
    name: str
    model: str
    top: str
    bottom: str
    w: float
    l: float

    def spice(self):
        return f"X{self.name} {self.top} {self.bottom} {self.model} W={self.w:g} L={self.l:g} MF=1 m=1"

    # Schematic view: the kit's xschem symbol, its pins and its attributes
    @property
    def symbol(self):
        return f"sky130_fd_pr/{self.model.removeprefix('sky130_fd_pr__')}.sym"

    @property
    def pins(self):
        return {"c0": self.top, "c1": self.bottom}

    @property
    def props(self):
        return {"W": f"{self.w:g}", "L": f"{self.l:g}", "MF": "1",
                "model": self.model.removeprefix("sky130_fd_pr__")}


def via3_array(cell, x1, y1, x2, y2):
    """Fill a box with via3 cuts at the least pitch; the box is where cut edges may lie."""
    size, space = nm(rule("via3_size")), nm(rule("via3_space"))
    xs = cut_positions(x1, x2, size, space)
    ys = cut_positions(y1, y2, size, space)
    if not xs or not ys:
        raise ValueError(f"{cell.name}: no via3 fits in ({x1}, {y1}, {x2}, {y2})")
    for x in xs:
        for y in ys:
            cell.box("via3", x, y, x + size, y + size)
    return xs[0], ys[0], xs[-1] + size, ys[-1] + size


def mim_unit(cell, x, y, w, l):
    """One top plate of w x l nm at (x, y), its via3 cuts and the met4 over them.

    Returns the met4 box, which ends 0.065 um outside the cuts (m4.3).
    """
    cell.box("capm", x, y, x + w, y + l)
    inset = nm(rule("capm_enclose_via3"))
    cut = via3_array(cell, x + inset, y + inset, x + w - inset, y + l - inset)
    over = nm(rule("met4_enclose_via3"))
    plate = (cut[0] - over, cut[1] - over, cut[2] + over, cut[3] + over)
    cell.box("met4", *plate)
    return plate
