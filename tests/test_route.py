import klayout.db as db
import pytest

from cabix.cell import Cell
from cabix.primitive import DiffPair, GuardRing, Mirror, ResArray
from cabix.primitive.transistors import Transistors
from cabix.route import Channel
from cabix.check.layout import Drawing
from gds_read import tracer

PORTS = ["VDD", "VSS", "INP", "INM", "OUT"]


# PRIMITIVE OPTIONS
def test_mirror_units_repeat_the_pattern_mirrored():
    mirror = Mirror("nfet_01v8", 2.0, 1.0, (1, 8), units=2, taps=False)
    counts = {d.name: d.m for d in mirror.devices}
    assert counts == {"MA": 2, "MB": 16}
    assert "pattern=BBBBABBBBBBBBABBBB" in mirror.markers[0]


def test_mirror_without_diode_shares_its_gate_port():
    mirror = Mirror("pfet_01v8_lvt", 4.0, 1.0, (4, 17), diode=False, taps=False)
    assert [p.name for p in mirror.ports] == ["IN", "OUT", "G", "S", "B"]
    gates = {d.name: (d.gate, d.drain) for d in mirror.devices}
    assert gates == {"MA": ("G", "IN"), "MB": ("G", "OUT")}
    assert {d.name: d.m for d in mirror.devices} == {"MA": 4, "MB": 17}


@pytest.mark.parametrize("units", [0, 1.5, True, "2"])
def test_mirror_units_garbled_fail(units):
    with pytest.raises(ValueError, match="units"):
        Mirror("nfet_01v8", 2.0, 1.0, (1, 1), units=units)


def test_resarray_chains_give_separate_strings():
    array = ResArray("res_xhigh_po", 1.41, 4.0, segments=4, chains=[["OUTA", "VSS"], ["VDR", None, "VSS"],
                                                                   ["OUTB", "VSS"]])
    ends = [(d.r0, d.r1) for d in array.devices]
    assert ends == [("OUTA", "VSS"), ("VDR", "chain2_1"), ("chain2_1", "VSS"), ("OUTB", "VSS")]
    assert [p.name for p in array.ports] == ["B", "OUTA", "VSS", "VDR", "OUTB"]


def test_resarray_node_on_both_sides_is_pinned_on_each_track():
    array = ResArray("res_xhigh_po", 1.41, 4.0, segments=3, chains=[["OUT", "VSS"], ["X", None, "VSS"]])
    assert len(array.port("VSS").shapes) == 2


@pytest.mark.parametrize("chains, message", [
    ([["A", "B"]], "segments = 2"),
    ([["A", None]], "both of its ends"),
    ([["A"], ["B", "C"]], "two nodes or more"),
    ([["A", "B c"], ["D", "E"]], "letters, digits"),
    ([["chain1_0", "B"], ["D", "E"]], "not begin with 'chain'"),
    ("A B", "list of node lists"),
])
def test_resarray_chains_garbled_fail(chains, message):
    with pytest.raises(ValueError, match=message):
        ResArray("res_xhigh_po", 1.41, 4.0, segments=2, chains=chains)


def test_resarray_chains_refuse_tap_points():
    with pytest.raises(ValueError, match="replace its tap points"):
        ResArray("res_xhigh_po", 1.41, 4.0, segments=2, chains=[["A", None, "B"]], points={"M2": 1})


def test_transistors_series_pair_shares_its_inner_node():
    stack = Transistors("nfet_01v8", 1.0, 0.15, "AB", source="NX", drains={"A": "Y", "B": "VSS"},
                        gates={"A": "IN", "B": "EN"}, body="VSS")
    nets = {d.name: (d.drain, d.gate, d.source) for d in stack.devices}
    assert nets == {"MA": ("Y", "IN", "NX"), "MB": ("VSS", "EN", "NX")}
    assert not stack.markers


# CHANNEL
def example():
    cell = Cell("routed")
    for port in PORTS:
        cell.add_port(port)
    channel = Channel(cell)
    pair = GuardRing(DiffPair("pfet_01v8_lvt", 4.0, 1.0, 4, "ABBA", dummies=1, taps=False), "nwell")
    channel.add(pair, "below", {"DA": "X", "DB": "OUT", "GA": "INP", "GB": "INM", "S": "S", "B": "VDD"}, "P_")
    load = GuardRing(Mirror("nfet_01v8", 2.0, 1.0, (1, 1), units=2), "ptap")
    channel.add(load, "below", {"IN": "X", "OUT": "OUT", "S": "VSS", "B": "VSS"}, "L_")
    tail = Transistors("pfet_01v8_lvt", 4.0, 1.0, "AA", source="VDD", drains={"A": "S"}, gates={"A": "VSS"},
                       body="VDD")
    channel.add(tail, "above", None, "T_")
    channel.width("VSS", 1000)
    return cell, channel


def nets_of_labels(path):
    """Label names on each metal net, probing the nets at the met2 and met4 pin labels."""
    trace = tracer(path)
    l2n = trace.l2n
    layers = {name: trace.layer(name) for name in ("met1", "via", "met2", "via2", "met3", "via3", "met4")}
    order = list(layers.values())
    for lower, upper in zip(order, order[1:]):
        l2n.connect(lower, upper)
    for conductor in order[::2]:
        l2n.connect(conductor)
    l2n.extract_netlist()
    found = {}
    for metal in ("met2", "met4"):
        for name, x, y in Drawing(path).texts(f"{metal}.pin"):
            net = l2n.probe_net(layers[metal], db.Point(x, y))
            assert net is not None, f"label {name} at ({x}, {y}) lies on no {metal}"
            found.setdefault(net.cluster_id, set()).add(name)
    return found


def test_channel_joins_each_port_and_no_two(tmp_path):
    cell, channel = example()
    height = channel.build(ports=PORTS)
    assert height > 0
    gds = cell.write(tmp_path)
    nets = nets_of_labels(gds)
    for port in PORTS:
        holding = [names for names in nets.values() if port in names]
        assert len(holding) == 1, f"{port} is split over {len(holding)} nets"
    assert all(len(names) == 1 for names in nets.values()), nets


def test_channel_columns_stand_apart(tmp_path):
    cell, channel = example()
    channel.build(ports=PORTS)
    columns = db.Region(cell.top.begin_shapes_rec(cell.layer("met3")))
    assert columns.space_check(300).is_empty()
    assert columns.width_check(300).is_empty()


def test_channel_refuses_a_port_on_met1():
    cell = Cell("ring_only")
    cell.add_port("VSS")
    channel = Channel(cell)
    channel.add(GuardRing(kind="ptap"), "below", {"VSS": "VSS"})
    with pytest.raises(ValueError, match="pinned on met1"):
        channel.build(ports=["VSS"])


def test_channel_refuses_a_track_too_short_for_a_column():
    part = Cell("short")
    part.add_port("A")
    part.box("met2", 0, 0, 400, 280)
    part.pin("A", "met2", 0, 0, 400, 280)
    part.polarity = "n"
    cell = Cell("short_top")
    cell.add_port("A")
    channel = Channel(cell)
    channel.add(part, "below", None)
    with pytest.raises(ValueError, match="no free column"):
        channel.build(ports=["A"])


def test_channel_refuses_an_unknown_row():
    channel = Channel(Cell("rows"))
    with pytest.raises(ValueError, match="row 'middle'"):
        channel.add(Cell("part"), "middle")
