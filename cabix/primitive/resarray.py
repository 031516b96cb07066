from dataclasses import dataclass, field

from cabix.cell import Cell
from cabix.device.mos import Stub
from cabix.device.polyres import PolyResistor, head_length, strip
from cabix.device.tap import tap
from cabix.device.via import via1
from cabix.pdk import sky130
from cabix.pdk.sky130 import nm, rule
from cabix.primitive.row import RINGS, track_pitch, track_positions

CONNECTS = ("series", "parallel")
PORTS = ("P", "M", "B")


@dataclass
class ResRow:
    """The part of a row that a GuardRing reads: the substrate taps."""
    taps: list = field(default_factory=list)


def ResArray(dev="res_xhigh_po", w=0.35, length=5.0, segments=6, dummies=True, connect="series", points=None,
             taps=True, ring=None, name=None, chains=None):
    """Equal poly resistor strips side by side, wired in series (a meander) or in parallel on met1.

    Ports are the ends P and M, the body B, then one port for each named tap
    point of a series array; points={"MID": 3} is the node after segment 3.
    chains splits the strips into separate series strings that share one array,
    each a list of its node names from end to end (None for an inner node the
    caller leaves unnamed); their named nodes and B are then the ports, and a
    node named in two strings has a track of its own at each.
    """
    kind = sky130.resistor(dev)
    width_key = kind.width_rule(w)
    if width_key is None:
        allowed = ", ".join(f"{rule(k):g}" for k in kind.widths[:-1]) + f" or {rule(kind.widths[-1]):g}"
        raise ValueError(f"ResArray: w = {w} um is not a drawn width of {dev}; the kit allows {allowed} um "
                         f"({sky130.RULES[kind.widths[0]].name} to {sky130.RULES[kind.widths[-1]].name})")
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise ValueError(f"ResArray: segments must be a whole number of strips, one or more, not {segments!r}")
    if isinstance(length, bool) or not isinstance(length, (int, float)) or length < kind.shortest - 1e-9:
        raise ValueError(f"ResArray: length = {length!r} um is below the shortest {dev} body, "
                         f"{kind.shortest:g} um")
    if abs(nm(length) - length * 1000) > 0.5:
        raise ValueError(f"ResArray: length = {length} um is not on the {sky130.GRID} um grid")
    if connect not in CONNECTS:
        raise ValueError(f"ResArray: connect {connect!r} is not one of {', '.join(CONNECTS)}")
    if not isinstance(dummies, bool):
        raise ValueError(f"ResArray: dummies must be True or False, not {dummies!r}")
    ring = ring or "ptap"
    if ring not in RINGS:
        raise ValueError(f"ResArray: ring {ring!r} is not one of {', '.join(RINGS)}")
    if chains is None:
        nodes = _nodes(segments, connect, points or {})
        strings = [nodes]
        names = list(PORTS + tuple(points or {}))
    else:
        strings, named = _chains(chains, segments, connect, points)
        names = ["B"] + [n for n in named if n != "B"]

    tag = f"{w:.2f}".replace(".", "p")
    cell = Cell(name or f"resarray_{dev}_{tag}_{connect}{segments}")
    for port in names:
        cell.add_port(port)

    # STRIPS
    width, body = nm(w), nm(length)
    pitch = width + nm(rule("res_space"))
    head = head_length()
    letters = "D" * dummies + "R" * segments + "D" * dummies
    strips = [strip(cell, index * pitch, width, body, width_key) for index in range(len(letters))]
    active = strips[dummies:len(strips) - dummies]
    left, right = strips[0].x1, strips[-1].x2

    # WIRING ON MET1
    # ends holds (net, side, x, y) of the met1 where a net leaves for its track
    ends = []
    if connect == "series":
        first = 0
        for string in strings:
            chain = active[first:first + len(string) - 1]
            first += len(chain)
            for index, res in enumerate(chain):
                if index == 0:
                    ends.append((string[0], "below", res.middle, res.bottom[1]))
                if index == len(chain) - 1:
                    side, y = ("above", res.top[3]) if index % 2 == 0 else ("below", res.bottom[1])
                    ends.append((string[-1], side, res.middle, y))
                    continue
                following = chain[index + 1]
                top = index % 2 == 0
                box = res.top if top else res.bottom
                cell.box("met1", res.x1, box[1], following.x2, box[3])
                middle = (res.x2 + following.x1) // 2
                ends.append((string[index + 1], "above", middle, box[3]) if top
                            else (string[index + 1], "below", middle, box[1]))
    else:
        bottom, top = active[0].bottom, active[0].top
        cell.box("met1", active[0].x1, bottom[1], active[-1].x2, bottom[3])
        cell.box("met1", active[0].x1, top[1], active[-1].x2, top[3])
        half = len(active) // 2
        middle = active[half].middle if len(active) % 2 else (active[half - 1].x2 + active[half].x1) // 2
        ends.append(("P", "below", middle, bottom[1]))
        ends.append(("M", "above", middle, top[3]))

    # Each dummy is one met1 plate from end to end, on the body
    body_stubs = []
    for res in strips[:dummies] + strips[len(strips) - dummies:]:
        cell.box("met1", res.x1, res.bottom[1], res.x2, res.top[3])
        body_stubs.append((res.middle, res.top[3]))

    # SUBSTRATE TAPS
    tap_width = nm(rule("licon_size")) + 2 * nm(rule("diff_enclose_licon_one"))
    gap = nm(rule("res_space"))
    tap_stubs = []
    if taps:
        for x1 in (left - gap - tap_width, right + gap):
            box = tap(cell, x1, -head, x1 + tap_width, body + head)
            tap_stubs.append((x1 + tap_width // 2, box[3]))
        body_stubs += tap_stubs

    # IMPLANTS
    implant = nm(rule("implant_enclose_diff")) if taps else nm(rule("psdm_enclose_res"))
    outer = gap + tap_width if taps else 0
    psdm = (left - outer - implant, -head - implant, right + outer + implant, body + head + implant)
    cell.box("psdm", *psdm)
    npc = nm(rule("npc_enclose_res"))
    cell.box("npc", left - npc, -head - npc, right + npc, body + head + npc)

    # urpm stands half an implant spacing beyond the psdm at the terminals, so
    # the implant of a ring placed beside the cell keeps its spacing.
    grow = nm(rule("urpm_enclose_res"))
    x1, x2 = left - grow, right + grow
    short = nm(rule("urpm_width")) - (x2 - x1)
    if short > 0:
        x1, x2 = x1 - (short + 9) // 10 * 5, x2 + (short + 9) // 10 * 5
    margin = max(grow, psdm[3] - body - head + nm(rule("implant_space")) // 2)
    cell.box("urpm", x1, -head - margin, x2, body + head + margin)

    # TRACK ORDER
    ports = [p.name for p in cell.ports]
    ends = [end for end in ends if end[0] in ports]
    above = list(dict.fromkeys(net for net, side, _, _ in ends if side == "above" and net != "B"))
    below = list(dict.fromkeys(net for net, side, _, _ in ends if side == "below" and net != "B"))
    if body_stubs or any(net == "B" for net, _, _, _ in ends):
        above.append("B")

    height, _ = track_pitch()
    track_y = track_positions(above, below, body + head + 400, -head - 400)

    # STUBS TO TRACKS
    stub_half = nm(rule("via_size")) // 2 + nm(rule("met1_enclose_via"))
    for net, side, x, y in ends:
        if net == "B":
            side = "above"
        target = track_y[(side, net)]
        cell.box("met1", x - stub_half, min(y, target), x + stub_half, max(y, target))
        via1(cell, x, target)
    for x, y in body_stubs:
        target = track_y[("above", "B")]
        cell.box("met1", x - stub_half, y - 200, x + stub_half, target)
        via1(cell, x, target)

    # TRACKS AND PINS
    frame = cell.bbox()
    track_left = frame.left - 600
    track_right = frame.right + 300
    for (side, net), y in track_y.items():
        cell.box("met2", track_left, y - height // 2, track_right, y + height // 2)
        cell.pin(net, "met2", track_left, y - height // 2, track_left + 400, y + height // 2)

    # DEVICES
    model = kind.model(w)
    if connect == "series":
        count = 0
        for string in strings:
            for index in range(len(string) - 1):
                count += 1
                cell.devices.append(PolyResistor(f"R{count}", model, string[index], string[index + 1], "B", length))
    else:
        for index in range(segments):
            cell.devices.append(PolyResistor(f"R{index + 1}", model, "P", "M", "B", length))

    cell.marker(f"cabix ResArray {connect} pattern={letters} ring={ring}", (left + right) // 2, body // 2)
    cell.row = ResRow([Stub(x, "B", y) for x, y in tap_stubs])
    cell.tracks = track_y
    cell.track_left = track_left
    cell.body = "B"
    cell.polarity = "n"
    cell.thick = False
    cell.ring = ring
    return cell


def _nodes(segments, connect, points):
    """Net names of the nodes of a series array, P first and M last; a parallel array has P and M only."""
    if not isinstance(points, dict):
        raise ValueError(f"ResArray: points must map port names to node numbers, not {points!r}")
    if points and connect != "series":
        raise ValueError(f"ResArray: tap points {', '.join(points)} need a series array, not {connect}")
    if connect == "parallel":
        return ["P", "M"]
    nodes = ["P"] + [f"n{index}" for index in range(1, segments)] + ["M"]
    for port, node in points.items():
        if not isinstance(port, str) or not port.replace("_", "").isalnum() or port in PORTS:
            raise ValueError(f"ResArray: tap point name {port!r} must be a new port name of letters, "
                             f"digits and underscores, other than {', '.join(PORTS)}")
        if isinstance(node, bool) or not isinstance(node, int) or not 1 <= node <= segments - 1:
            raise ValueError(f"ResArray: tap point {port} = {node!r} lies outside the inner nodes "
                             f"1 to {segments - 1} of {segments} segments")
        if nodes[node] != f"n{node}":
            raise ValueError(f"ResArray: tap points {nodes[node]} and {port} both name node {node}")
        if port in nodes and nodes.index(port) != node:
            raise ValueError(f"ResArray: tap point {port} = {node} takes the name of node {nodes.index(port)}")
        nodes[node] = port
    return nodes


def _chains(chains, segments, connect, points):
    """Node names of each string of a split array; unnamed inner nodes get names of their own."""
    if connect != "series" or points:
        raise ValueError("ResArray: chains split a series array and replace its tap points")
    if not isinstance(chains, (list, tuple)) or not chains:
        raise ValueError(f"ResArray: chains must be a list of node lists, not {chains!r}")
    strings = []
    for number, chain in enumerate(chains):
        if not isinstance(chain, (list, tuple)) or len(chain) < 2:
            raise ValueError(f"ResArray: chain {number + 1} {chain!r} needs two nodes or more")
        if chain[0] is None or chain[-1] is None:
            raise ValueError(f"ResArray: chain {number + 1} must name both of its ends")
        string = []
        for index, node in enumerate(chain):
            if node is None:
                string.append(f"chain{number + 1}_{index}")
                continue
            if not isinstance(node, str) or not node.replace("_", "").isalnum() or node.startswith("chain"):
                raise ValueError(f"ResArray: node name {node!r} of chain {number + 1} must be letters, "
                                 "digits and underscores, and not begin with 'chain'")
            string.append(node)
        strings.append(string)
    total = sum(len(string) - 1 for string in strings)
    if total != segments:
        raise ValueError(f"ResArray: the chains hold {total} segments, but segments = {segments}")
    named = dict.fromkeys(node for chain in chains for node in chain if node is not None)
    return strings, list(named)
