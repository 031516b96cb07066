from numbers import Real

from cabix.cell import Cell
from cabix.device.mimcap import MimCap, mim_unit, via3_array
from cabix.device.via import snap
from cabix.pdk import sky130
from cabix.pdk.sky130 import nm, rule

STRAP = 1.0


def array_shape(units):
    """Rows and columns whose product is the unit count, as near square as it allows."""
    rows = max(r for r in range(1, int(units ** 0.5) + 1) if units % r == 0)
    return rows, units // rows


def _check(dev, units, unit, dummies):
    model = sky130.capacitor(dev)
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"MimArray: units must be a whole number of at least 1, not {units!r}")
    if not isinstance(dummies, bool):
        raise ValueError(f"MimArray: dummies must be True or False, not {dummies!r}")
    try:
        w, l = unit
    except (TypeError, ValueError):
        raise ValueError(f"MimArray: unit {unit!r} must be two lengths in um, W and L") from None
    least = rule("capm_width")
    for side, value in (("W", w), ("L", l)):
        if isinstance(value, bool) or not isinstance(value, Real):
            raise ValueError(f"MimArray: unit {side} {value!r} must be a length in um")
        if value < least - 1e-9:
            raise ValueError(f"MimArray: unit {side} = {value:.3f} um is under the least top plate width "
                             f"of {least:.3f} um ({sky130.RULES['capm_width'].name})")
        if abs(value * 1000 - nm(value)) > 1e-6:
            raise ValueError(f"MimArray: unit {side} = {value} um is not on the {sky130.GRID * 1000:g} nm grid")
    return model, float(w), float(l)


def MimArray(dev="cap_mim_m3_1", units=16, unit=(5.0, 5.0), dummies=False, name=None):
    """Equal MIM units in a near-square array, joined into one capacitor from TOP to BOT.

    One met3 sheet is the bottom plate of every unit. The top plates are joined
    by met4 straps. Dummy units in a ring around the array have their top
    plates tied down to the sheet.
    """
    model, w_um, l_um = _check(dev, units, unit, dummies)
    rows, columns = array_shape(units)
    ring = 1 if dummies else 0
    tag = f"{w_um:g}x{l_um:g}".replace(".", "p")
    cell = Cell(name or f"mimarray_{units}u_{tag}" + ("_d" if dummies else ""))
    cell.add_port("TOP")
    cell.add_port("BOT")

    # GRID
    w, l = nm(w_um), nm(l_um)
    # Magic's met4.5a flags a strap between two plates wider than 3 um unless it
    # runs 0.4 um clear of both halos, so the plates stand three halos apart.
    plate_inset = nm(rule("capm_enclose_via3")) - nm(rule("met4_enclose_via3"))
    gap = max(nm(rule("capm_space")), 3 * nm(rule("met4_wide_space")) - 2 * plate_inset)
    total_rows, total_columns = rows + 2 * ring, columns + 2 * ring
    margin = nm(rule("capm_space_via3")) + nm(rule("via3_size")) + nm(rule("met3_enclose_via3_one"))

    def origin(row, column):
        return margin + column * (w + gap), margin + row * (l + gap)

    # UNITS
    plates = {}
    for row in range(total_rows):
        for column in range(total_columns):
            x, y = origin(row, column)
            plates[row, column] = mim_unit(cell, x, y, w, l)

    active = [(r, c) for r in range(ring, ring + rows) for c in range(ring, ring + columns)]
    for index, _ in enumerate(active, start=1):
        cell.devices.append(MimCap(f"C{index}", model, "TOP", "BOT", w_um, l_um))

    # TOP PLATE STRAPS
    least_plate = min(min(x2 - x1, y2 - y1) for x1, y1, x2, y2 in plates.values())
    strap = 2 * snap(min(nm(STRAP), least_plate) // 2)
    for row, column in active:
        x1, y1, x2, y2 = plates[row, column]
        if (row, column + 1) in active:
            middle = snap((y1 + y2) // 2)
            cell.box("met4", x2, middle - strap // 2, plates[row, column + 1][0], middle + strap // 2)
        if (row + 1, column) in active:
            middle = snap((x1 + x2) // 2)
            cell.box("met4", middle - strap // 2, y2, middle + strap // 2, plates[row + 1, column][1])

    # DUMMY TIES
    dummy_units = [key for key in plates if key not in active]
    for row, column in dummy_units:
        _tie_down(cell, plates[row, column], origin(row, column), w, l, strap,
                  "left" if column == 0 else "right" if column == total_columns - 1
                  else "down" if row == 0 else "up")

    # BOTTOM PLATE
    width = total_columns * w + (total_columns - 1) * gap + 2 * margin
    height = total_rows * l + (total_rows - 1) * gap + 2 * margin
    cell.box("met3", 0, 0, width, height)

    # PORTS
    x1, y1, _, _ = plates[active[0]]
    cell.pin("TOP", "met4", x1, y1, x1 + strap, y1 + strap)
    x, _ = origin(0, 0)
    cell.pin("BOT", "met3", x, 0, x + strap, nm(rule("met3_width")))

    cell.array = (rows, columns)
    return cell


def _tie_down(cell, plate, corner, w, l, strap, side):
    """A met4 tab from a dummy's top plate over the sheet beside it, with via3 cuts down to met3."""
    x, y = corner
    x1, y1, x2, y2 = plate
    space = nm(rule("capm_space_via3"))
    size = nm(rule("via3_size"))
    over = nm(rule("met4_enclose_via3"))
    middle_x, middle_y = snap((x1 + x2) // 2), snap((y1 + y2) // 2)
    half = strap // 2
    if side in ("left", "right"):
        edge = x - space - size if side == "left" else x + w + space
        cuts = via3_array(cell, edge, middle_y - half + over, edge + size, middle_y + half - over)
        tab = (cuts[0] - over, middle_y - half, x1, middle_y + half) if side == "left" else \
            (x2, middle_y - half, cuts[2] + over, middle_y + half)
    else:
        edge = y - space - size if side == "down" else y + l + space
        cuts = via3_array(cell, middle_x - half + over, edge, middle_x + half - over, edge + size)
        tab = (middle_x - half, cuts[1] - over, middle_x + half, y1) if side == "down" else \
            (middle_x - half, y2, middle_x + half, cuts[3] + over)
    cell.box("met4", *tab)


def MimTracks(array, name=None):
    """A MimArray with TOP and BOT led down to two met2 tracks below its sheet, for the channel router.

    The router's columns rise from the tracks, so the cell must face the channel
    with its lower edge; a column from below would cross the met3 sheet.
    """
    cell = Cell(name or f"{array.name}_tracks")
    cell.add_port("TOP")
    cell.add_port("BOT")
    cell.place(array)
    cell.devices = list(array.devices)
    box = array.bbox()
    height, _ = _track()
    via2 = nm(rule("via2_size"))
    enclose3 = nm(rule("met3_enclose_via2"))

    # TOP PLATE
    # A met4 strap runs down from the pin of the first plate to a met3 island under the sheet
    (x1, y1, x2, _), = [shape for metal, shape in array.port("TOP").shapes if metal == "met4"]
    bot_y = box.bottom - 500
    top_y = bot_y - height // 2 - enclose3 - nm(rule("met3_space")) - 600
    island = nm(rule("via3_size")) + 2 * nm(rule("met3_enclose_via3_one"))
    cell.box("met4", x1, top_y - island // 2, x2, y1 + (x2 - x1))
    half3 = nm(rule("via3_size")) // 2
    centre = x1 + island // 2
    cell.box("via3", centre - half3, top_y - half3, centre + half3, top_y + half3)
    right = x1 + 3 * island
    cell.box("met3", x1, top_y - island // 2, right, top_y + island // 2)
    cell.box("via2", right - enclose3 - via2, top_y - via2 // 2, right - enclose3, top_y + via2 // 2)
    top_end = right + 1500
    cell.box("met2", box.left, top_y - height // 2, top_end, top_y + height // 2)

    # BOTTOM PLATE
    # The sheet grows down past its edge and a row of via2 joins it to the BOT track. The track
    # starts right of the TOP island, so a column that falls from it passes clear of the island.
    bot_start = top_end + 1000
    cell.box("met3", bot_start, bot_y - height // 2 - enclose3, box.right, box.bottom)
    _via2_row(cell, bot_start + 400, box.right - 400, bot_y)
    cell.box("met2", bot_start, bot_y - height // 2, box.right, bot_y + height // 2)

    cell.pin("BOT", "met2", bot_start, bot_y - height // 2, bot_start + 400, bot_y + height // 2)
    cell.pin("TOP", "met2", box.left, top_y - height // 2, box.left + 400, top_y + height // 2)
    return cell


def _track():
    from cabix.primitive.row import track_pitch
    return track_pitch()


def _via2_row(cell, x1, x2, y):
    size, space = nm(rule("via2_size")), nm(rule("via2_space"))
    x = x1
    while x + size <= x2:
        cell.box("via2", x, y - size // 2, x + size, y + size // 2)
        x += 4 * (size + space)
