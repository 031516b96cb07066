from dataclasses import dataclass

from cabix.device.via import cut_positions, mcons
from cabix.pdk import sky130
from cabix.pdk.sky130 import nm, rule


@dataclass
class PolyResistor:
    name: str
    model: str
    r0: str
    r1: str
    body: str
    l: float

    def spice(self):
        return f"X{self.name} {self.r0} {self.r1} {self.body} {self.model} l={self.l:g}"

    # Schematic view: the kit's xschem symbol, its pins and its attributes
    @property
    def symbol(self):
        return f"sky130_fd_pr/{self.model.removeprefix('sky130_fd_pr__')}.sym"

    # The kit's symbol lists M before P, so xschem writes M's net as r0
    @property
    def pins(self):
        return {"M": self.r0, "P": self.r1, "B": self.body}

    @property
    def props(self):
        return {"L": f"{self.l:g}", "mult": "1", "model": self.model.removeprefix("sky130_fd_pr__")}


@dataclass
class Strip:
    x1: int
    x2: int
    bottom: tuple
    top: tuple

    @property
    def middle(self):
        return (self.x1 + self.x2) // 2


def head_length():
    """Poly of one terminal beyond the resistor body: the licon slot and its poly enclosure."""
    return nm(rule("res_licon_length")) + nm(rule("poly_enclose_licon_one"))


def strip(cell, x, w, l, width_key):
    """One poly resistor strip with its body from y = 0 to l, all in nm.

    The resistor id layer covers the body only and ends on the licon slots, as
    the kit draws it. Magic reads the body 0.08 um shorter at each end and
    extracts l + 0.16 um, so the extracted l is the drawn body length. li,
    mcons and met1 cover each terminal; implants and urpm are the caller's.
    """
    head = head_length()
    enclose = nm(rule("poly_enclose_licon_one"))
    slot_width, slot_length = nm(rule("res_licon_width")), nm(rule("res_licon_length"))
    slots = int(rule(width_key.replace("width", "licons")))

    # BODY AND TERMINALS
    cell.box("poly", x, -head, x + w, l + head)
    cell.box("polyres", x, 0, x + w, l)

    # LICON SLOTS
    # At the least slot spacing, each kit width holds exactly the count that the rules ask for
    positions = cut_positions(x + enclose, x + w - enclose, slot_width, nm(rule("res_licon_space")))
    if len(positions) != slots:
        raise ValueError(f"{cell.name}: {len(positions)} licon slots fit across W = {w / 1000} um, "
                         f"but {sky130.RULES[width_key.replace('width', 'licons')].name} asks for {slots}")
    for left in positions:
        cell.box("licon", left, -slot_length, left + slot_width, 0)
        cell.box("licon", left, l, left + slot_width, l + slot_length)

    # LI, MCONS AND MET1
    # li runs 0.08 um over the body, where Magic's terminal ends
    over = nm(rule("li_enclose_licon_one"))
    bottom = (x, -head, x + w, over)
    top = (x, l - over, x + w, l + head)
    for box in (bottom, top):
        cell.box("li", *box)
        mcons(cell, *box)
        cell.box("met1", *box)
    return Strip(x, x + w, bottom, top)

