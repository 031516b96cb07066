from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from cabix.pdk.sky130 import LAYERS

GDS_HEADER = b"\x00\x06\x00\x02"

# Cuts and metals above the diffusion, bottom up; layers missing from LAYERS are left out
STACK = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")


class CheckError(Exception):
    """A drawing or marker that the check can't read or trace."""


@dataclass
class Finger:
    box: db.Box
    gate: str
    source: str
    drain: str
    body: str

    @property
    def x(self):
        return self.box.center().x / 1000

    @property
    def w(self):
        return self.box.height() / 1000

    @property
    def l(self):
        return self.box.width() / 1000

    @property
    def terminals(self):
        return {self.gate, self.source, self.drain}

    @property
    def tied(self):
        """True for a dummy: gate, source and drain all on the body."""
        return self.terminals == {self.body}


class Drawing:
    """One GDS read flat, its layers as regions and the nets KLayout traces through them.

    Nothing of the generator's bookkeeping is used, only the shapes and the
    pin labels, which name the nets they sit on.
    """

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise CheckError(f"{self.path}: no such file")
        with open(self.path, "rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise CheckError(f"{self.path}: not a GDS file (no GDS header)")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise CheckError(f"{self.path}: unreadable GDS ({str(error).splitlines()[0]})") from None
        if abs(self.layout.dbu - 0.001) > 1e-9:
            raise CheckError(f"{self.path}: database unit {self.layout.dbu:g} um, the check reads 0.001 um")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{self.path}: {len(tops)} top cells, the check reads one")
        self.top = tops[0]
        self.layout.flatten(self.top.cell_index(), -1, True)
        self.dbu = self.layout.dbu
        self._regions = {}
        self._connect()

    # LAYERS
    def index(self, name):
        return self.layout.layer(*LAYERS[name])

    def region(self, name):
        if name not in self._regions:
            self._regions[name] = db.Region(self.top.begin_shapes_rec(self.index(name))).merged()
        return self._regions[name]

    def texts(self, name):
        found = []
        shapes = self.top.begin_shapes_rec(self.index(name))
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                found.append((text.string, text.x, text.y))
            shapes.next()
        return found

    # CONNECTIVITY
    def _connect(self):
        layout, top = self.layout, self.top

        # The substrate is a frame around everything, less the deep n-wells
        around = top.bbox().enlarged(1000, 1000)
        frame = layout.insert_layer(db.LayerInfo("frame"))
        top.shapes(frame).insert(around)

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n
        layer = {name: l2n.make_layer(self.index(name), name)
                 for name in ("diff", "tap", "poly", "polyres", "nwell", "dnwell", "nsdm", "psdm")
                 + tuple(n for n in STACK if n in LAYERS)}
        outer = l2n.make_layer(frame, "frame")

        derived = derive(layer, outer)
        for name, region in derived.items():
            l2n.register(region, f"derived_{name}")
        layer.update(derived)
        self.conductors = layer

        # Flat copies of the same layers, to tell whether a point lies on one
        flat = {name: self.region(name) for name in layer if name in LAYERS}
        flat.update(derive(flat, db.Region(around)))
        self.flat = flat

        for name in ("sd", "poly", "ptap", "ntap", "substrate", "pwell", "nwell", "dnwell"):
            l2n.connect(layer[name])
        stack = [n for n in STACK if n in LAYERS]
        for name in stack:
            l2n.connect(layer[name])
        for name in ("sd", "poly", "ptap", "ntap"):
            l2n.connect(layer[name], layer["licon"])
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(layer[lower], layer[upper])
        l2n.connect(layer["ptap"], layer["substrate"])
        l2n.connect(layer["ptap"], layer["pwell"])
        l2n.connect(layer["ntap"], layer["nwell"])
        l2n.connect(layer["nwell"], layer["dnwell"])

        for name in stack:
            if f"{name}.pin" in LAYERS:
                label = l2n.make_text_layer(self.index(f"{name}.pin"), f"{name}_label")
                l2n.connect(layer[name], label)
        l2n.extract_netlist()

        circuit = l2n.netlist().circuit_by_name(top.name)
        names = Counter(net.expanded_name() for net in circuit.each_net()) if circuit else Counter()
        self._names = names

    def covers(self, name, x, y):
        point = db.Point(x, y)
        near = self.flat[name].interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        return any(polygon.inside(point) for polygon in near.each())

    def net(self, name, x, y):
        """Name of the net on a conductor at (x, y) nm, or None where it has no shape.

        KLayout's probe also answers from the layers connected to the one
        probed, so the point is first tested against the layer itself.
        """
        if not self.covers(name, x, y):
            return None
        found = self.l2n.probe_net(self.conductors[name], db.Point(x, y))
        if found is None:
            return None
        name = found.expanded_name()

        # Two pieces with the same label are two nets, so a repeated name gets its cluster
        if self._names[name] > 1:
            return f"{name}#{found.cluster_id}"
        return name

    # FINGERS
    def gates(self):
        return [p for p in (self.region("diff") & self.region("poly")).merged().each()]

    def finger(self, gate):
        if not gate.is_box():
            box = gate.bbox()
            raise CheckError(f"{self.path}: the gate at ({box.left * self.dbu:.3f}, "
                             f"{box.bottom * self.dbu:.3f}) um is not a rectangle")
        box = gate.bbox()
        x, y = box.center().x, box.center().y
        gate_net = self.net("poly", x, y)
        left = self.net("sd", box.left - 1, y)
        right = self.net("sd", box.right + 1, y)
        if left is None or right is None:
            raise CheckError(f"{self.path}: the gate at ({x * self.dbu:.3f}, {y * self.dbu:.3f}) um "
                             "has no diffusion on both sides")
        body = self.net("nwell", x, y) or self.net("pwell", x, y) or self.net("substrate", x, y)
        return Finger(box, gate_net, left, right, body)

    def fingers(self):
        return sorted((self.finger(g) for g in self.gates()), key=lambda f: (f.box.left, f.box.bottom))


def derive(layer, frame):
    """Source and drain, taps, substrate, isolated p-well and poly that conducts, from the drawn layers.

    A resistor's body is poly too, but no wire, so its two ends stay apart.
    """
    return {
        "sd": layer["diff"] - layer["poly"],
        "poly": layer["poly"] - layer["polyres"],
        "ptap": (layer["tap"] & layer["psdm"]) - layer["nwell"],
        "ntap": layer["tap"] & layer["nsdm"] & layer["nwell"],
        "substrate": frame - layer["dnwell"],
        "pwell": layer["dnwell"] - layer["nwell"],
    }


def read(path):
    """Every finger of a drawing, left to right, with the nets that its pin labels name."""
    return Drawing(path).fingers()


def region(path, name):
    return Drawing(path).region(name)


def texts(path, name):
    return [text for text, _, _ in Drawing(path).texts(name)]
