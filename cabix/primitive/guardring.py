import copy

import klayout.db as db

from cabix.cell import Cell
from cabix.device.via import cut_positions, via1
from cabix.pdk.sky130 import RULES, nm, rule
from cabix.primitive.isolation import plan_isolation
from cabix.primitive.row import track_pitch

KINDS = ("ptap", "nwell", "deep_nwell")
OWN_NET = {"ptap": "SUB", "nwell": "NW", "deep_nwell": "PW"}


def ring_boxes(x1, y1, x2, y2, width):
    """Four abutting boxes that close a ring of one width inside (x1, y1, x2, y2)."""
    return [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1 + width, x1 + width, y2 - width),
        (x2 - width, y1 + width, x2, y2 - width),
    ]


def GuardRing(around=None, kind="ptap", name=None, opening=(5.0, 5.0)):
    """A closed ring of tap around a cell, tied to the cell's body where the ring is its body.

    With no cell the ring encloses an empty opening of the given size in um, and
    its one port is the ring's net. A deep_nwell ring is a p+ tap ring on the
    isolated p-well inside an n-well ring on NW, over a deep n-well.
    """
    if kind not in KINDS:
        raise ValueError(f"GuardRing: kind {kind!r} is not one of {', '.join(KINDS)}")
    if around is None:
        return _empty_ring(kind, name, opening)
    inner = around
    polarity = inner.polarity
    if polarity not in ("n", "p"):
        raise ValueError(f"GuardRing: cell {inner.name} has no device row to ring")
    if kind == "deep_nwell" and polarity == "p":
        raise ValueError(f"GuardRing: a deep_nwell ring isolates NMOS devices in their own p-well, "
                         f"and {inner.name} holds PMOS devices; ring it with nwell")
    if kind == "deep_nwell" and not inner.shapes_of("nwell").is_empty():
        raise ValueError(f"GuardRing: {inner.name} holds n-well, which would join the deep n-well; "
                         "a deep_nwell ring takes an NMOS cell without an nwell ring")

    ties_body = (kind in ("ptap", "deep_nwell")) == (polarity == "n")
    net = inner.body if ties_body else OWN_NET[kind]
    if not ties_body and not inner.row.taps:
        raise ValueError(f"GuardRing: a {kind} ring does not tie the body of {inner.name}; "
                         "ask for row taps")

    cell = Cell(name or f"{inner.name}_{kind}")
    for port in inner.ports:
        cell.add_port(port.name)
    if net not in [p.name for p in inner.ports]:
        cell.add_port(net)
    if kind == "deep_nwell":
        cell.add_port("NW")
    cell.place(inner)
    cell.markers = list(inner.markers)
    cell.devices = [copy.copy(d) for d in inner.devices]
    _draw(cell, kind, inner.bbox(), net, inner.tracks, inner.track_left, well_inside=polarity == "p",
          inner=inner)

    cell.polarity = polarity
    cell.thick = inner.thick
    cell.row = inner.row
    cell.body = inner.body
    cell.ring = kind
    return cell


def _empty_ring(kind, name, opening):
    if (not isinstance(opening, (tuple, list)) or len(opening) != 2
            or not all(isinstance(v, (int, float)) for v in opening)):
        raise ValueError(f"GuardRing: opening {opening!r} must be two lengths in um, width and height")
    width, height = opening
    if not (width > 0 and height > 0):
        raise ValueError(f"GuardRing: opening {opening!r} must be positive in both directions")
    least, why = _least_opening(kind)
    if nm(min(width, height)) < least:
        raise ValueError(f"GuardRing: opening {opening!r} of a {kind} ring must be at least "
                         f"{least / 1000:g} um each way ({why})")
    net = OWN_NET[kind]
    cell = Cell(name or f"guardring_{kind}")
    cell.add_port(net)
    if kind == "deep_nwell":
        cell.add_port("NW")
    _draw(cell, kind, db.Box(0, 0, nm(width), nm(height)), net, {}, 0, well_inside=False, clearance=0)
    cell.ring = kind
    return cell


def _least_opening(kind):
    """Narrowest opening in nm that keeps the holes of the implant ring and the n-well ring legal."""
    if kind == "nwell":
        width = nm(rule("licon_size")) + 2 * nm(rule("diff_enclose_licon_one"))
        return nm(rule("nwell_space")) + 2 * _nwell_grow(width), RULES["nwell_space"].name
    return nm(rule("implant_space")) + 2 * nm(rule("implant_enclose_diff")), RULES["implant_space"].name


def _nwell_grow(width):
    grow = max(nm(rule("nwell_enclose_ntap")), (nm(rule("nwell_width")) - width + 1) // 2)
    return -(-grow // 5) * 5


def _draw(cell, kind, box, net, tracks, track_left, well_inside, clearance=None, inner=None):
    """Ring, contacts, implant and well around a box, with the cell's tracks led out to pins."""
    # RING OUTLINE
    licon = nm(rule("licon_size"))
    enclose = nm(rule("diff_enclose_licon_one"))
    width = licon + 2 * enclose
    if clearance is None:
        clearance = 1000 if kind == "nwell" and not well_inside else 400
    x1, y1 = box.left - clearance - width, box.bottom - clearance - width
    x2, y2 = box.right + clearance + width, box.top + clearance + width

    # TAP, CONTACTS, METAL AND IMPLANT
    pin_box = _tap_ring(cell, "nsdm" if kind == "nwell" else "psdm", x1, y1, x2, y2)
    if kind == "nwell":
        grow = _nwell_grow(width)
        if well_inside:
            cell.box("nwell", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
        else:
            for b in ring_boxes(x1 - grow, y1 - grow, x2 + grow, y2 + grow, width + 2 * grow):
                cell.box("nwell", *b)
        outer = grow
    elif kind == "deep_nwell":
        outer = _isolate(cell, db.Box(x1, y1, x2, y2), width, inner)
    else:
        outer = nm(rule("implant_enclose_diff"))

    # PORTS THROUGH THE RINGS
    height, _ = track_pitch()
    left = x1 - outer - 400
    pinned = set()
    for (side, port), y in tracks.items():
        start = track_left
        cell.box("met2", left, y - height // 2, start, y + height // 2)
        if port == net:
            via1(cell, x1 + width // 2, y)
        pinned.add(port)
        cell.pin(port, "met2", left, y - height // 2, left + 400, y + height // 2)
    if net not in pinned:
        cell.pin(net, "met1", *pin_box)
    cell.ring_box = (x1, y1, x2, y2)


def _tap_ring(cell, implant_layer, x1, y1, x2, y2):
    """Tap ring with licons, li, mcons, met1 and implant, its tap outer edge at (x1, y1, x2, y2).

    Returns a met1 pin box in the middle of its lower side.
    """
    licon = nm(rule("licon_size"))
    enclose = nm(rule("diff_enclose_licon_one"))
    width = licon + 2 * enclose
    for b in ring_boxes(x1, y1, x2, y2, width):
        cell.box("tap", *b)
    li_in = enclose
    for b in ring_boxes(x1 + li_in, y1 + li_in, x2 - li_in, y2 - li_in, licon):
        cell.box("li", *b)
    m1 = nm(rule("met1_enclose_mcon"))
    for b in ring_boxes(x1 + li_in - m1, y1 + li_in - m1, x2 - li_in + m1, y2 - li_in + m1, licon + 2 * m1):
        cell.box("met1", *b)
    _cuts_along_ring(cell, "licon", x1 + enclose, y1 + enclose, x2 - enclose, y2 - enclose,
                     licon, nm(rule("licon_space")))
    _cuts_along_ring(cell, "mcon", x1 + enclose, y1 + enclose, x2 - enclose, y2 - enclose,
                     nm(rule("mcon_size")), nm(rule("mcon_space")))

    implant = nm(rule("implant_enclose_diff"))
    for b in ring_boxes(x1 - implant, y1 - implant, x2 + implant, y2 + implant, width + 2 * implant):
        cell.box(implant_layer, *b)
    middle = (x1 + x2) // 2
    return middle - 200, y1 + li_in - m1, middle + 200, y1 + li_in + licon + m1


def _isolate(cell, ptap, width, inner):
    """Deep n-well under a p+ tap ring, with its n-well ring and n+ tap on NW; returns how far it reaches."""
    diffusion = hvi = None
    thick = False
    if inner is not None:
        diffusion = (inner.shapes_of("diff") + inner.shapes_of("tap")).bbox()
        hvi = inner.shapes_of("hvi").bbox()
        thick = inner.thick
    tub = plan_isolation(ptap, width, diffusion, thick, hvi)

    cell.box("dnwell", tub.dnwell.left, tub.dnwell.bottom, tub.dnwell.right, tub.dnwell.top)
    for b in ring_boxes(tub.nwell.left, tub.nwell.bottom, tub.nwell.right, tub.nwell.top,
                        tub.nwell.right - tub.hole.right):
        cell.box("nwell", *b)
    pin_box = _tap_ring(cell, "nsdm", tub.tap.left, tub.tap.bottom, tub.tap.right, tub.tap.top)
    cell.pin("NW", "met1", *pin_box)
    return ptap.left - tub.nwell.left


def _cuts_along_ring(cell, layer, x1, y1, x2, y2, size, space):
    """Cuts along a ring whose contact band is one cut wide inside (x1, y1, x2, y2).

    Corners stay uncut, so every cut has metal beyond it along the ring.
    """
    for x in cut_positions(x1 + size + space, x2 - size - space, size, space):
        cell.box(layer, x, y1, x + size, y1 + size)
        cell.box(layer, x, y2 - size, x + size, y2)
    for y in cut_positions(y1 + 200, y2 - 200, size, space):
        cell.box(layer, x1, y, x1 + size, y + size)
        cell.box(layer, x2 - size, y, x2, y + size)
