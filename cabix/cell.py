import copy
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cabix import schematic
from cabix.pdk import sky130


@dataclass
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    m: int

    def spice(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"W={self.w:g} L={self.l:g} m={self.m}")

    # Schematic view: the kit's xschem symbol, its pins and its attributes
    @property
    def symbol(self):
        return f"sky130_fd_pr/{self.model.removeprefix('sky130_fd_pr__')}.sym"

    @property
    def pins(self):
        return {"D": self.drain, "G": self.gate, "S": self.source, "B": self.body}

    @property
    def props(self):
        return {"W": f"{self.w:g}", "L": f"{self.l:g}", "nf": "1", "mult": str(self.m),
                "model": self.model.removeprefix("sky130_fd_pr__")}


# Net fields of the device records: transistors, poly resistors and MIM capacitors
TERMINALS = ("drain", "gate", "source", "body", "r0", "r1", "top", "bottom")


@dataclass
class Port:
    name: str
    shapes: list = field(default_factory=list)


class Cell:
    """One drawn cell with its ports in order, its devices and its writers."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cell")
        self.rename(name)
        self.ports = []
        self.devices = []
        self.markers = []

        # Set by the primitives for the rings that wrap them
        self.row = None
        self.tracks = {}
        self.track_left = 0
        self.body = None
        self.polarity = None
        self.thick = False
        self.ring = None

    def rename(self, name):
        if not name.replace("_", "").isalnum():
            raise ValueError(f"cell name {name!r} may hold only letters, digits and underscores")
        self.name = name
        self.top.name = name

    # SHAPES
    def layer(self, name):
        number, datatype = sky130.LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"{self.name}: empty {name} box ({x1}, {y1}, {x2}, {y2})")
        self.top.shapes(self.layer(name)).insert(db.Box(x1, y1, x2, y2))

    def region(self, name, region):
        self.top.shapes(self.layer(name)).insert(region)

    def text(self, name, string, x, y):
        self.top.shapes(self.layer(name)).insert(db.Text(string, db.Trans(x, y)))

    def shapes_of(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layer(name)))

    def bbox(self):
        return self.top.bbox()

    # PORTS
    def add_port(self, name):
        if any(p.name == name for p in self.ports):
            raise ValueError(f"{self.name}: port {name} is defined twice")
        self.ports.append(Port(name))

    def port(self, name):
        for p in self.ports:
            if p.name == name:
                return p
        raise KeyError(f"{self.name}: no port {name}")

    def pin(self, name, metal, x1, y1, x2, y2):
        """Label a port on metal in the top cell: a pin box and its text."""
        self.port(name).shapes.append((metal, (x1, y1, x2, y2)))
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        self.text(f"{metal}.pin", name, (x1 + x2) // 2, (y1 + y2) // 2)

    def marker(self, text, x, y):
        self.markers.append(text)
        self.text("marker", text, x, y)

    def place(self, other, dx=0, dy=0, pins=False):
        """Copy another cell's shapes into this one, flattened and moved by (dx, dy) nm."""
        move = db.ICplxTrans(db.Trans(dx, dy))
        for index in other.layout.layer_indexes():
            info = other.layout.get_info(index)
            if info.datatype == 16 and not pins:
                continue
            target = self.layout.layer(info.layer, info.datatype)
            iterator = other.top.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                trans = move * iterator.trans()
                if shape.is_text():
                    self.top.shapes(target).insert(shape.text.transformed(trans))
                elif shape.is_box() or shape.is_polygon() or shape.is_path():
                    self.top.shapes(target).insert(shape.polygon.transformed(trans))
                iterator.next()

    def merge(self, other, dx=0, dy=0, nets=None, prefix=""):
        """Flatten another cell into this one at (dx, dy) nm with its devices.

        Its ports join the nets that nets names, and every other net of it takes
        the prefix. Pins are labelled only where the new net is a port here.
        """
        nets = nets or {}

        def rename(net):
            return nets.get(net, f"{prefix}{net}")

        self.place(other, dx, dy)
        names = [p.name for p in self.ports]
        for port in other.ports:
            if rename(port.name) in names:
                for metal, (x1, y1, x2, y2) in port.shapes:
                    self.pin(rename(port.name), metal, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        for device in other.devices:
            moved = copy.copy(device)
            moved.name = f"{prefix}{device.name}"
            for terminal in TERMINALS:
                if hasattr(moved, terminal):
                    setattr(moved, terminal, rename(getattr(device, terminal)))
            self.devices.append(moved)

    # WRITERS
    def spice(self):
        lines = [f".subckt {self.name} {' '.join(p.name for p in self.ports)}"]
        lines += [t.spice() for t in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def symbol(self):
        names = [p.name for p in self.ports]
        left = names[: (len(names) + 1) // 2]
        right = names[(len(names) + 1) // 2:]
        height = 20 * max(len(left), len(right), 1) + 20
        lines = [
            "v {xschem version=3.4.5 file_version=1.2}",
            "G {}",
            "K {type=subcircuit",
            'format="@name @pinlist @symname"',
            "template=\"name=x1\"",
            "}",
            "V {}",
            "S {}",
            "E {}",
            f"B 4 -60 -20 60 {height - 20} {{}}",
        ]
        for side, pins in ((-1, left), (1, right)):
            for row, name in enumerate(pins):
                y = 20 * row
                x = 80 * side
                lines.append(f"L 4 {60 * side} {y} {x} {y} {{}}")
                lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir=inout}}")
                lines.append(f"T {{{name}}} {55 * side} {y - 6} 0 {0 if side < 0 else 1} 0.2 0.2 {{}}")
        lines.append(f"T {{@symname}} 0 {height - 15} 0 0 0.25 0.25 {{hcenter=true}}")
        lines.append("T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}")
        return "\n".join(lines) + "\n"

    def schematic(self, note=None):
        return schematic.schematic(self, note)

    def check_ports(self):
        for p in self.ports:
            if not p.shapes:
                raise ValueError(f"{self.name}: port {p.name} has no pin on metal; "
                                 "ask for row taps or wrap the row in a GuardRing")

    def write(self, folder):
        self.check_ports()
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        gds = folder / f"{self.name}.gds"
        self.layout.write(str(gds))
        (folder / f"{self.name}.spice").write_text(self.spice())
        (folder / f"{self.name}.sym").write_text(self.symbol())
        (folder / f"{self.name}.sch").write_text(self.schematic())
        return gds
