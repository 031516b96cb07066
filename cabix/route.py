from dataclasses import dataclass, field

import klayout.db as db

from cabix.pdk.sky130 import nm, rule

ROWS = ("below", "above")


@dataclass
class Part:
    cell: object
    x: int
    row: str
    nets: dict
    prefix: str


@dataclass
class Terminal:
    net: str
    part: int
    x1: int
    x2: int
    y: int
    vias: list = field(default_factory=list)
    column: int = None
    blocked: list = field(default_factory=list)


class Channel:
    """Cells in two rows facing one routing channel.

    Every met2 track that a part's port is pinned on rises (or falls) on a met3
    column of its own to a met4 line of its net in the channel. Columns never
    share an x, so they cross other tracks and lines without touching them.
    """

    def __init__(self, cell, gap=3000):
        self.cell = cell
        self.gap = gap
        self.parts = []
        self.wide = {}

        self.column_width = nm(rule("via3_size")) + 2 * nm(rule("met3_enclose_via3_one"))
        self.column_pitch = -(-(self.column_width + nm(rule("met3_space"))) // 50) * 50
        self.line_width = max(nm(rule("via3_size")) + 2 * nm(rule("met4_enclose_via3")), 400)
        self.line_pitch = self.line_width + max(nm(rule("met4_space")), 300)
        self.land = nm(rule("via2_size")) // 2 + nm(rule("met2_enclose_via2_one"))

    # PLACEMENT
    def add(self, part_cell, row, nets=None, prefix="", x=None, space=2000):
        """Place a cell in one row, at x (nm) or a space after the row's last cell.

        nets maps its ports to nets here, and its inner nets take the prefix;
        with no map its ports keep their names.
        """
        if row not in ROWS:
            raise ValueError(f"{self.cell.name}: row {row!r} is not one of {', '.join(ROWS)}")
        if x is None:
            ends = [p.x + p.cell.bbox().width() for p in self.parts if p.row == row]
            x = max(ends) + space if ends else 0
        if nets is None:
            nets = {port.name: port.name for port in part_cell.ports}
        self.parts.append(Part(part_cell, x, row, dict(nets), prefix))
        return x

    def width(self, net, width_nm):
        """Draw the channel line of a net wider, for a supply."""
        self.wide[net] = width_nm

    def _terminals(self):
        terminals = []
        for index, part in enumerate(self.parts):
            sub = part.cell
            box = sub.bbox()
            metal = sub.shapes_of("met2").merged()
            vias = sub.shapes_of("via") + sub.shapes_of("via2")
            dx = part.x - box.left
            # met3 that a part draws itself, as (x1, x2, y1, y2) relative to its lower or upper edge
            edge = box.top if part.row == "below" else box.bottom
            blocked = [(b.left + dx, b.right + dx, b.bottom - edge, b.top - edge)
                       for b in (p.bbox() for p in sub.shapes_of("met3").merged().each())]
            for port in sub.ports:
                net = part.nets.get(port.name, f"{part.prefix}{port.name}")
                for layer, (x1, y1, x2, y2) in port.shapes:
                    if layer != "met2":
                        raise ValueError(f"{self.cell.name}: port {port.name} of {sub.name} is pinned on "
                                         f"{layer}; the channel reaches met2 tracks only")
                    centre = db.Point((x1 + x2) // 2, (y1 + y2) // 2)
                    track = [p.bbox() for p in metal.each() if p.bbox().contains(centre)]
                    if len(track) != 1:
                        raise ValueError(f"{self.cell.name}: no single met2 track holds pin {port.name} of {sub.name}")
                    track = track[0]
                    over = [v.bbox().center().x for v in vias.each()
                            if track.bottom <= v.bbox().center().y <= track.top]
                    terminals.append(Terminal(net, index, track.left + dx, track.right + dx, centre.y,
                                              [v + dx for v in over], blocked=blocked))
        return terminals

    # LINES AND COLUMNS
    def _lines(self, terminals, ports):
        """Levels of the nets' lines, packed by the reach of their tracks, which holds every column."""
        margin = self.land + 50
        spans = {}
        for terminal in terminals:
            low, high = spans.get(terminal.net, (terminal.x1 + margin, terminal.x2 - margin))
            spans[terminal.net] = (min(low, terminal.x1 + margin), max(high, terminal.x2 - margin))
        counts = {}
        for terminal in terminals:
            counts[terminal.net] = counts.get(terminal.net, 0) + 1
        routed = [net for net in spans if counts[net] > 1 or net in ports]

        levels = []
        placed = {}
        half = self.line_width // 2 + 200
        for net in sorted(routed, key=lambda n: spans[n][0]):
            low, high = spans[net][0] - half, spans[net][1] + half
            if net in self.wide:
                level = len(levels)
                levels.append([(low, high, self.wide[net])])
            else:
                for level, used in enumerate(levels):
                    if all(high + self.line_pitch < a or low - self.line_pitch > b for a, b, _ in used) \
                            and all(w <= self.line_width for _, _, w in used):
                        used.append((low, high, self.line_width))
                        break
                else:
                    level = len(levels)
                    levels.append([(low, high, self.line_width)])
            placed[net] = level
        return placed, levels

    def _columns(self, terminals, reach, edges):
        """An x on each terminal's track where its column meets no other column, nor met3 of its part."""
        taken = []
        margin = self.land + 50
        clearance = self.column_width + nm(rule("met3_space"))
        space = nm(rule("met3_space"))
        for terminal in sorted(terminals, key=lambda t: (t.x2 - t.x1, t.x1)):
            if terminal.net not in reach:
                continue
            low, high, track_y = reach[terminal.net](terminal)
            edge = edges[terminal.part]
            half = self.column_width // 2
            near = [(x1, x2, y1 + edge, y2 + edge) for x1, x2, y1, y2 in terminal.blocked
                    if y1 + edge < high + space and y2 + edge > low - space]
            x = terminal.x1 + margin
            while x <= terminal.x2 - margin:
                clear = all(abs(x - c) >= self.column_pitch or high + clearance <= a or low - clearance >= b
                            for c, a, b in taken)
                away = all(abs(x - v) >= self.land + 300 for v in terminal.vias)
                # met3 of the part that meets the column at its own via is the same net and may merge
                apart = all(x + half + space <= x1 or x - half - space >= x2
                            or (x1 < x + half and x2 > x - half and y1 < track_y + half and y2 > track_y - half)
                            for x1, x2, y1, y2 in near)
                if clear and away and apart:
                    break
                x += 50
            else:
                raise ValueError(f"{self.cell.name}: no free column on the track of net {terminal.net}")
            terminal.column = x
            taken.append((x, low, high))

    # DRAWING
    def build(self, ports=()):
        """Route every net with two terminals or more, and the ports; returns the channel's height."""
        terminals = self._terminals()
        placed, levels = self._lines(terminals, ports)

        level_y = []
        y = self.gap
        for used in levels:
            width = max(w for _, _, w in used)
            level_y.append(y + width // 2)
            y += width + self.line_pitch - self.line_width
        height = y + self.gap

        offsets = []
        for part in self.parts:
            box = part.cell.bbox()
            offsets.append(-box.top if part.row == "below" else height - box.bottom)

        # Each column runs from its track to its net's line
        def reach(terminal):
            track_y = terminal.y + offsets[terminal.part]
            line_y = level_y[placed[terminal.net]]
            return (min(track_y, line_y) - self.column_width // 2, max(track_y, line_y) + self.column_width // 2,
                    track_y)

        edges = [0 if part.row == "below" else height for part in self.parts]
        self._columns(terminals, {net: reach for net in placed}, edges)

        # PARTS
        for part, dy in zip(self.parts, offsets):
            box = part.cell.bbox()
            self.cell.merge(part.cell, part.x - box.left, dy, nets=part.nets, prefix=part.prefix)

        # LINES
        half = self.line_width // 2 + 200
        for net, level in placed.items():
            columns = [t.column for t in terminals if t.net == net]
            width = max(w for _, _, w in levels[level])
            y = level_y[level]
            low, high = min(columns) - half, max(columns) + half
            self.cell.box("met4", low, y - width // 2, high, y + width // 2)
            if net in ports:
                self.cell.pin(net, "met4", low, y - width // 2, low + 400, y + width // 2)

        # COLUMNS
        half = self.column_width // 2
        for terminal in terminals:
            if terminal.column is None:
                continue
            line_y = level_y[placed[terminal.net]]
            track_y = terminal.y + offsets[terminal.part]
            x = terminal.column
            self.cell.box("met3", x - half, min(track_y, line_y) - half, x + half, max(track_y, line_y) + half)
            self._via2(x, track_y)
            self._via3(x, line_y)
        return height

    def _via2(self, x, y):
        size = nm(rule("via2_size")) // 2
        narrow = size + nm(rule("met2_enclose_via2"))
        self.cell.box("via2", x - size, y - size, x + size, y + size)
        self.cell.box("met2", x - self.land, y - narrow, x + self.land, y + narrow)

    def _via3(self, x, y):
        size = nm(rule("via3_size")) // 2
        self.cell.box("via3", x - size, y - size, x + size, y + size)


def lengthen(cell, columns=2):
    """Run a short row's pinned met2 tracks out to the left, a number of channel columns per track.

    The channel gives every pinned track a met3 column at an x of its own, and
    a row of one to three fingers is too short to hold a column for each of
    its nets. The facing row's columns need the same span, hence two.
    """
    width = nm(rule("via3_size")) + 2 * nm(rule("met3_enclose_via3_one"))
    pitch = -(-(width + nm(rule("met3_space"))) // 50) * 50
    pins = [box for port in cell.ports for metal, box in port.shapes if metal == "met2"]
    extra = columns * len(pins) * pitch
    for x1, y1, _, y2 in pins:
        cell.box("met2", x1 - extra, y1, x1, y2)
