from dataclasses import dataclass

import klayout.db as db

from cabix.check.layout import region, texts
from cabix.pdk.sky130 import LAYERS

__all__ = ["read_resistors", "region", "texts", "tracer"]


@dataclass
class Tracer:
    l2n: db.LayoutToNetlist
    layout: db.Layout
    top: db.Cell

    def layer(self, name):
        return self.l2n.make_layer(self.layout.layer(*LAYERS[name]), name)

    def text(self, name, label):
        return self.l2n.make_text_layer(self.layout.layer(*LAYERS[name]), label)


def tracer(path):
    """KLayout's net tracer on a flattened GDS, with its layers taken by our layer names."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    return Tracer(db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, [])), layout, top)


@dataclass
class Strip:
    x: float
    ends: tuple
    w: float
    l: float


@dataclass
class Resistors:
    strips: list
    tap_nets: set


def read_resistors(path):
    """Poly resistor strips of a drawn array, left to right, with the nets of their two ends.

    KLayout's resistor extractor takes the body under the resistor id layer
    and the poly beyond it as the terminals; nets carry the names of the pin
    labels on met1 and met2.
    """
    trace = tracer(path)
    l2n, top, layer = trace.l2n, trace.top, trace.layer

    poly, polyres, licon, li = layer("poly"), layer("polyres"), layer("licon"), layer("li")
    mcon, met1, via, met2, tap = layer("mcon"), layer("met1"), layer("via"), layer("met2"), layer("tap")
    met1_label = trace.text("met1.pin", "met1_label")
    met2_label = trace.text("met2.pin", "met2_label")

    body = poly & polyres
    heads = poly - polyres
    l2n.register(body, "body")
    l2n.register(heads, "heads")
    l2n.extract_devices(db.DeviceExtractorResistor("RES", 1.0), {"R": body, "C": heads})

    for a, b in ((heads, licon), (tap, licon), (licon, li), (li, mcon), (mcon, met1), (met1, via), (via, met2)):
        l2n.connect(a, b)
    for conductor in (heads, tap, li, met1, met2):
        l2n.connect(conductor)
    l2n.connect(met1, met1_label)
    l2n.connect(met2, met2_label)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    strips = []
    for device in circuit.each_device():
        ends = tuple(device.net_for_terminal(t).expanded_name() if device.net_for_terminal(t) else ""
                     for t in (0, 1))
        strips.append(Strip(device.trans.disp.x, ends, device.parameter("W"), device.parameter("L")))
    strips.sort(key=lambda s: s.x)

    tap_nets = {net.expanded_name() for net in circuit.each_net() if not l2n.shapes_of_net(net, tap).is_empty()}
    return Resistors(strips, tap_nets)
