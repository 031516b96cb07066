from cabix.cell import Cell, Transistor
from cabix.device.mos import MosRow, plan_islands
from cabix.device.via import snap, via1
from cabix.pdk import sky130
from cabix.pdk.sky130 import nm, rule

RINGS = ("ptap", "nwell", "deep_nwell", "none")


def default_ring(dev):
    return "ptap" if sky130.device(dev).polarity == "n" else "nwell"


def track_pitch():
    """Height and pitch of the met2 tracks; a track holds a via2 from above anywhere along it."""
    height = max(nm(rule("via_size")) + 2 * nm(rule("met2_enclose_via")),
                 nm(rule("via2_size")) + 2 * nm(rule("met2_enclose_via2")))
    return height, height + nm(rule("met2_space"))


def track_positions(above, below, first_above, first_below):
    """y of each met2 track, keyed by side and net, stacked away from the row."""
    _, pitch = track_pitch()
    track_y = {}
    for index, net in enumerate(above):
        track_y[("above", net)] = first_above + index * pitch
    for index, net in enumerate(below):
        track_y[("below", net)] = first_below - index * pitch
    return track_y


def build_row(name, primitive, dev, w, l, letters, source, drains, gates, body,
              dummies, taps, ring, ports, style=None, marker=True):
    """Draw one finger row and route every net to a met2 track labelled as a port.

    Gate nets run on tracks above the row, source and drain nets below it, and
    a net that is on both sides is joined by a met1 strap at the left end.
    """
    if ring not in RINGS:
        raise ValueError(f"{primitive}: ring {ring!r} is not one of {', '.join(RINGS)}")
    if not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"{primitive}: dummies must be a whole number of fingers per end, not {dummies!r}")

    cell = Cell(name)
    for port in ports:
        cell.add_port(port)
    islands = plan_islands(letters, source, drains, gates, dummies, body)
    row = MosRow(dev, w, l, islands, taps).draw(cell)

    # TRACK ORDER
    above = []
    for stub in row.gates:
        if stub.net not in above:
            above.append(stub.net)
    if (row.taps or any(s.net == body for s in row.columns)) and body not in above:
        above.append(body)
    below = []
    for stub in row.columns:
        if stub.net != body and stub.net not in below:
            below.append(stub.net)
    below = [net for net in below if net == source] + [net for net in below if net != source]
    straps = [net for net in below if net in above]

    height, _ = track_pitch()
    track_y = track_positions(above, below, row.top + 140 + height // 2 + 200, row.bottom - 400)

    # STUBS TO TRACKS
    stub_half = nm(rule("via_size")) // 2 + nm(rule("met1_enclose_via"))
    for stub in row.gates:
        if stub.net == body:
            continue
        y = track_y[("above", stub.net)]
        cell.box("met1", stub.x - stub_half, stub.y, stub.x + stub_half, y)
        via1(cell, stub.x, y)
    for stub in row.taps:
        y = track_y[("above", body)]
        cell.box("met1", stub.x - stub_half, stub.y - 200, stub.x + stub_half, y)
        via1(cell, stub.x, y)
    for stub in row.columns:
        if stub.net == body:
            continue
        y = track_y[("below", stub.net)]
        cell.box("met1", stub.x - stub_half, y, stub.x + stub_half, stub.y)
        via1(cell, stub.x, y)

    # DUMMY ISLANDS
    # Every terminal of a dummy is on the body, so one met1 plate covers its island.
    for group in _body_groups(row.columns, body):
        y = track_y[("above", body)]
        cell.box("met1", group[0].x - stub_half, min(s.low for s in group),
                 group[-1].x + stub_half, y)
        for stub in group:
            via1(cell, stub.x, y)

    # STRAPS
    left = min([s.x for s in row.gates + row.columns + row.taps]) - stub_half
    strap_x = []
    for index, net in enumerate(straps):
        x = left - 500 - index * 500
        strap_x.append(x)
        low, high = track_y[("below", net)], track_y[("above", net)]
        cell.box("met1", x - stub_half, low, x + stub_half, high)
        via1(cell, x, low)
        via1(cell, x, high)

    # TRACKS AND PINS
    x1 = min([left] + [x - stub_half for x in strap_x]) - 600
    x2 = max(s.x for s in row.gates + row.columns + row.taps) + stub_half + 300
    for (side, net), y in track_y.items():
        cell.box("met2", x1, y - height // 2, x2, y + height // 2)
        if side == "below" and net in above:
            continue
        cell.pin(net, "met2", x1, y - height // 2, x1 + 400, y + height // 2)

    # DEVICES
    for letter in sorted(set(letters)):
        count = letters.count(letter)
        cell.devices.append(Transistor(f"M{letter}", sky130.device(dev).model, drains[letter],
                                       gates[letter], source, body, w, l, count))

    full = "D" * dummies + letters + "D" * dummies
    kind = f"{primitive} {style}" if style else primitive

    # The marker stands at the centre of the row's diffusion, where cabix check looks for the row
    if marker:
        cell.marker(f"cabix {kind} pattern={full} ring={ring}", snap(row.right // 2), snap(nm(w) // 2))
    cell.row = row
    cell.tracks = track_y
    cell.track_left = x1
    cell.body = body
    cell.polarity = sky130.device(dev).polarity
    cell.thick = sky130.device(dev).thick
    cell.ring = ring
    return cell


def _body_groups(columns, body):
    groups, current = [], []
    for stub in sorted(columns, key=lambda s: s.x):
        if stub.net == body:
            current.append(stub)
        elif current:
            groups.append(current)
            current = []
    if current:
        groups.append(current)
    return groups
