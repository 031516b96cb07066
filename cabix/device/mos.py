from dataclasses import dataclass, field
from itertools import groupby

from cabix.device.tap import tap
from cabix.device.via import cut_positions, li_length, licons, mcons, snap
from cabix.pdk import sky130
from cabix.pdk.sky130 import nm, rule

DUMMY = "dummy"


@dataclass
class Finger:
    role: str
    gate: str
    left: str
    right: str


@dataclass
class Island:
    fingers: list = field(default_factory=list)

    @property
    def nets(self):
        return [self.fingers[0].left] + [f.right for f in self.fingers]


def plan_islands(letters, source, drains, gates, dummies, body):
    """Split a finger sequence into diffusion islands.

    Neighbouring fingers of different letters may share only the source, so a
    run of odd length between two other runs ends its island. A palindrome is
    broken at mirrored places too, so its gates stay symmetric about the
    centre. Dummies stand on islands of their own at both ends, every terminal
    on the body.
    """
    forced = set()
    while True:
        islands, breaks = _islands(letters, source, drains, gates, forced)
        if letters == letters[::-1]:
            breaks |= {len(letters) - 2 - b for b in breaks}
        if breaks == forced:
            break
        forced = breaks

    if dummies:
        dummy = Island([Finger(DUMMY, body, body, body) for _ in range(dummies)])
        islands = [dummy] + islands + [Island(list(dummy.fingers))]
    return islands


def _islands(letters, source, drains, gates, forced):
    """Islands and the finger boundaries where they break; boundary i lies after finger i."""
    runs = [(letter, len(list(group))) for letter, group in groupby(letters)]
    islands, breaks = [], set()
    position = 0
    for index, (letter, count) in enumerate(runs):
        followed = index < len(runs) - 1
        if islands and islands[-1].nets[-1] == source and position - 1 not in forced:
            net = source
        else:
            if islands:
                breaks.add(position - 1)
            islands.append(Island())
            net = source if count % 2 == 0 or not followed else drains[letter]
        for _ in range(count):
            other = drains[letter] if net == source else source
            islands[-1].fingers.append(Finger(letter, gates[letter], net, other))
            net = other
        position += count
    return islands, breaks


@dataclass
class Stub:
    x: int
    net: str
    y: int
    low: int = 0


@dataclass
class RowGeometry:
    gates: list
    columns: list
    taps: list
    fingers: list
    right: int
    bottom: int
    top: int


class MosRow:
    """One finger row: diffusion islands, gates, contacts, implants and wells.

    Each gate and each source or drain ends on met1; the primitive routes
    them to its tracks.
    """

    def __init__(self, dev, w, l, islands, taps):
        self.dev = sky130.device(dev)
        sky130.check_size(dev, w, l)
        if self.dev.thick and l < rule("mv_gate_length") - 1e-9:
            raise ValueError(f"{dev}: L = {l} um is below the thick-oxide gate length of "
                             f"{rule('mv_gate_length')} um ({sky130.RULES['mv_gate_length'].name})")
        self.w = nm(w)
        self.l = nm(l)
        if abs(self.w - w * 1000) > 0.5 or abs(self.l - l * 1000) > 0.5:
            raise ValueError(f"{dev}: W = {w} um and L = {l} um must lie on the {sky130.GRID} um grid")
        if self.l % 10:
            raise ValueError(f"{dev}: L = {l} um is not on the 10 nm grid, so the gate has no centre on the grid")
        self.islands = islands
        self.taps = taps

    def draw(self, cell):
        w, l = self.w, self.l
        licon = nm(rule("licon_size"))
        to_gate = nm(rule("licon_space_gate"))
        enclose = nm(rule("diff_enclose_licon_one"))
        li_over = nm(rule("li_enclose_licon_one"))
        m1_one = nm(rule("met1_enclose_mcon_one"))
        pad = licon + 2 * nm(rule("poly_enclose_licon"))
        pad_over = nm(rule("poly_enclose_licon_one"))

        # Short gates widen at their contact pads, so the pitch grows to keep poly spacing there.
        inner = max(licon + 2 * to_gate, pad + nm(rule("poly_space")) - l)
        inner = -(-inner // 10) * 10
        end = to_gate + licon + enclose
        gap = nm(rule("mv_diff_space" if self.dev.thick else "diff_space"))

        # DIFFUSION ISLANDS
        x = 0
        gates, columns, fingers = [], [], []
        for island in self.islands:
            start = x
            columns.append((x + end - to_gate - licon // 2, island.nets[0]))
            x += end
            for index, finger in enumerate(island.fingers):
                gates.append((x + l // 2, finger))
                fingers.append(finger)
                x += l
                if index == len(island.fingers) - 1:
                    columns.append((x + to_gate + licon // 2, finger.right))
                    x += end
                else:
                    columns.append((x + inner // 2, finger.right))
                    x += inner
            cell.box("diff", start, 0, x, w)
            x += gap
        right = x - gap

        # GATES AND GATE CONTACTS
        endcap = nm(rule("poly_extend_gate"))

        # 0.29 um clears licon.9 and keeps the gate li pads 0.17 um from the source and drain li
        contact = w + 290
        half_pad = max(l // 2, pad // 2)
        li_pad = li_length(licon)
        gate_stubs = []
        for xc, finger in gates:
            cell.box("poly", xc - l // 2, -endcap, xc + l // 2, contact)
            cell.box("poly", xc - half_pad, contact - pad_over, xc + half_pad, contact + licon + pad_over)
            cell.box("licon", xc - licon // 2, contact, xc + licon // 2, contact + licon)
            li_half = max(licon // 2 + li_over, li_pad // 2 + 5)
            middle = contact + licon // 2
            cell.box("li", xc - licon // 2, middle - li_half, xc + licon // 2, middle + li_half)
            cell.box("mcon", xc - licon // 2, contact, xc + licon // 2, contact + licon)
            gate_stubs.append(Stub(xc, finger.gate, contact - m1_one))
        npc = nm(rule("npc_enclose_pc"))
        cell.box("npc", gates[0][0] - half_pad - npc, contact - npc,
                 gates[-1][0] + half_pad + npc, contact + licon + npc)

        # SOURCE AND DRAIN CONTACTS
        rows = cut_positions(enclose, w - enclose, licon, nm(rule("licon_space")))
        if not rows:
            raise ValueError(f"{self.dev.name}: no licon fits across W = {w / 1000} um")
        column_stubs = []
        for xc, net in columns:
            for y in rows:
                cell.box("licon", xc - licon // 2, y, xc + licon // 2, y + licon)
            ly1, ly2 = rows[0] - li_over, rows[-1] + licon + li_over
            if ly2 - ly1 < li_pad:
                grow = snap((li_pad - (ly2 - ly1)) // 2 + 4)
                ly1, ly2 = ly1 - grow, ly2 + grow
            cell.box("li", xc - licon // 2, ly1, xc + licon // 2, ly2)
            cuts = mcons(cell, xc - licon // 2, ly1, xc + licon // 2, ly2)
            column_stubs.append(Stub(xc, net, max(c[3] for c in cuts) + m1_one, min(c[1] for c in cuts) - m1_one))

        # TAPS
        # End taps and a strip under the row form a U, so no diffusion lies more than W + gap from a tap
        tap_width = licon + 2 * enclose
        tap_gap = nm(rule("mv_ndiff_space_ptap" if self.dev.thick else "diff_space"))
        reach = nm(rule("latchup_tap_distance"))
        taps = []
        bottom, top = 0, w
        if self.taps:
            if w + tap_gap > reach:
                raise ValueError(f"{self.dev.name}: W = {w / 1000} um puts the far edge of the row more than "
                                 f"{reach / 1000} um from its taps ({sky130.RULES['latchup_tap_distance'].name}); "
                                 "wrap the row in a GuardRing instead")
            bottom = -tap_gap - tap_width
            top = max(w, bottom + licon + 2 * nm(rule("tap_enclose_licon_one")))
            for x1 in (-tap_gap - tap_width, right + tap_gap):
                box = tap(cell, x1, bottom, x1 + tap_width, top)
                taps.append(Stub(x1 + tap_width // 2, None, box[3]))
            cell.box("tap", -tap_gap, bottom, right + tap_gap, -tap_gap)
            licons(cell, -tap_gap + licon - enclose, bottom + enclose,
                   right + tap_gap - licon + enclose, -tap_gap - enclose)
            cell.box("li", -tap_gap - enclose, bottom + enclose, right + tap_gap + enclose, -tap_gap - enclose)

        # IMPLANTS
        outer = tap_gap + tap_width if self.taps else 0
        implant = nm(rule("implant_enclose_diff"))
        own, other = ("nsdm", "psdm") if self.dev.polarity == "n" else ("psdm", "nsdm")
        if self.taps:
            left_edge, right_edge, low_edge = -tap_gap // 2, right + tap_gap // 2, -tap_gap // 2
            cell.box(other, -outer - implant, bottom - implant, left_edge, top + implant)
            cell.box(other, right_edge, bottom - implant, right + outer + implant, top + implant)
            cell.box(other, left_edge, bottom - implant, right_edge, low_edge)
        else:
            left_edge, right_edge, low_edge = -implant, right + implant, -implant
        cell.box(own, left_edge, low_edge, right_edge, w + implant)

        # WELLS AND MARKERS
        active = (-outer, bottom, right + outer, top)
        if self.dev.polarity == "p":
            well = nm(rule("nwell_enclose_pdiff"))
            y1, y2 = active[1] - well, active[3] + well
            short = nm(rule("nwell_width")) - (y2 - y1)
            if short > 0:
                y1 -= snap(short // 2 + 4)
                y2 += snap(short // 2 + 4)
            cell.box("nwell", active[0] - well, y1, active[2] + well, y2)
        if "lvtn" in self.dev.layers:
            grow = nm(rule("lvtn_enclose_gate"))
            cell.box("lvtn", -grow, -grow, right + grow, w + grow)
        if "hvi" in self.dev.layers:
            grow = nm(rule("hvi_enclose_diff"))
            cell.box("hvi", active[0] - grow, active[1] - grow, active[2] + grow, active[3] + grow)
        if "lvid" in self.dev.layers:
            grow = nm(rule("lvid_enclose_gate"))
            cell.box("lvid", -grow, -grow, right + grow, w + grow)

        return RowGeometry(
            gates=gate_stubs,
            columns=column_stubs,
            taps=taps,
            fingers=fingers,
            right=right,
            bottom=bottom,
            top=contact + licon + pad_over,
        )
