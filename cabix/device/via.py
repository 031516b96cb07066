from cabix.pdk.sky130 import nm, rule

GRID = nm(0.005)


def snap(value):
    return (value // GRID) * GRID


def cut_positions(start, stop, size, space):
    """Lower edges of the most cuts of one size that fit in [start, stop], centred."""
    if stop - start < size:
        return []
    pitch = size + space
    count = (stop - start - size) // pitch + 1
    span = (count - 1) * pitch + size
    first = snap(start + (stop - start - span) // 2)
    return [first + i * pitch for i in range(count)]


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """Fill a box with cuts; the box is where cut edges may lie."""
    xs = cut_positions(x1, x2, size, space)
    ys = cut_positions(y1, y2, size, space)
    if not xs or not ys:
        raise ValueError(f"{cell.name}: no {layer} cut fits in ({x1}, {y1}, {x2}, {y2})")
    boxes = [(x, y, x + size, y + size) for x in xs for y in ys]
    for box in boxes:
        cell.box(layer, *box)
    return boxes


def licons(cell, x1, y1, x2, y2):
    size, space = nm(rule("licon_size")), nm(rule("licon_space"))
    return cuts(cell, "licon", x1, y1, x2, y2, size, space)


def mcons(cell, x1, y1, x2, y2):
    size, space = nm(rule("mcon_size")), nm(rule("mcon_space"))
    return cuts(cell, "mcon", x1, y1, x2, y2, size, space)


def li_length(width):
    """Shortest li of a given width that meets the li area rule, on the grid."""
    area = round(rule("li_area") * 1e6)
    length = -(-area // width)
    return -(-length // GRID) * GRID


def via1(cell, x, y):
    """One via with its met1 and met2 landing pads, centred on (x, y)."""
    half = nm(rule("via_size")) // 2
    wide = half + nm(rule("met1_enclose_via_one"))
    narrow = half + nm(rule("met1_enclose_via"))
    cell.box("via", x - half, y - half, x + half, y + half)
    cell.box("met1", x - narrow, y - wide, x + narrow, y + wide)
    wide2 = half + nm(rule("met2_enclose_via_one"))
    narrow2 = half + nm(rule("met2_enclose_via"))
    cell.box("met2", x - wide2, y - narrow2, x + wide2, y + narrow2)
