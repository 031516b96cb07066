import re

import klayout.db as db
import pytest

from cabix.pdk import sky130
from cabix.pdk.sky130 import Resistor
from cabix.primitive import GuardRing, ResArray
from gds_read import read_resistors, region, texts


def active(strips):
    return [s for s in strips if s.ends != ("B", "B")]


def chain(strips):
    """Nets from P to M along a series array, or None where the strips do not form one chain."""
    nets = ["P"]
    for strip in strips:
        if nets[-1] not in strip.ends:
            return None
        nets.append(strip.ends[1] if strip.ends[0] == nets[-1] else strip.ends[0])
    return nets


# CALL OF THE SPECIFICATION
def test_specification_call_writes_its_views(tmp_path):
    cell = ResArray('res_xhigh_po', segments=6, dummies=True)
    gds = cell.write(tmp_path)
    assert gds.is_file() and gds.with_suffix(".spice").is_file() and gds.with_suffix(".sym").is_file()
    assert [p.name for p in cell.ports] == ["P", "M", "B"]
    assert texts(gds, "marker") == ["cabix ResArray series pattern=DRRRRRRD ring=ptap"]
    pins = re.findall(r"\{name=(\w+) dir=inout\}", gds.with_suffix(".sym").read_text())
    assert pins == ["P", "M", "B"]


# SPICE
def test_series_spice_names_the_nodes_and_the_tap_point():
    lines = ResArray("res_xhigh_po", 1.41, 1.4, 4, points={"MID": 2}, name="ra").spice().splitlines()
    assert lines == [
        ".subckt ra P M B MID",
        "XR1 P n1 B sky130_fd_pr__res_xhigh_po_1p41 l=1.4",
        "XR2 n1 MID B sky130_fd_pr__res_xhigh_po_1p41 l=1.4",
        "XR3 MID n3 B sky130_fd_pr__res_xhigh_po_1p41 l=1.4",
        "XR4 n3 M B sky130_fd_pr__res_xhigh_po_1p41 l=1.4",
        ".ends ra",
    ]


def test_parallel_spice_has_every_strip_between_the_ends():
    lines = ResArray("res_xhigh_po", 0.35, 2.0, 3, connect="parallel", name="rp").spice().splitlines()
    assert lines[0] == ".subckt rp P M B"
    assert lines[1:4] == [f"XR{i} P M B sky130_fd_pr__res_xhigh_po_0p35 l=2" for i in (1, 2, 3)]


def test_device_record_matches_the_kit_symbol():
    device = ResArray("res_xhigh_po", 2.85, 1.0, 2).devices[0]
    assert device.symbol == "sky130_fd_pr/res_xhigh_po_2p85.sym"
    assert device.pins == {"M": "P", "P": "n1", "B": "B"}
    assert device.props == {"L": "1", "mult": "1", "model": "res_xhigh_po_2p85"}
    kit = sky130.kit_root() / "libs.tech" / "xschem" / device.symbol
    names = re.findall(r"^B 5 .*\{name=(\w+)", kit.read_text(), re.M)
    assert names == list(device.pins)


# CONNECTIVITY READ BACK FROM THE GDS
@pytest.mark.parametrize("segments, dummies", [(1, False), (2, True), (5, True), (6, False)])
def test_series_strips_form_one_chain(tmp_path, segments, dummies):
    cell = ResArray("res_xhigh_po", 0.69, 1.0, segments, dummies=dummies, name=f"s{segments}")
    strips = read_resistors(cell.write(tmp_path)).strips
    resistors = active(strips)
    assert len(resistors) == segments
    nets = chain(resistors)
    assert nets is not None and nets[-1] == "M"
    assert len(set(nets)) == segments + 1
    assert all(s.w == pytest.approx(0.69) and s.l == pytest.approx(1.0) for s in strips)


@pytest.mark.parametrize("segments", [1, 4])
def test_parallel_strips_all_join_p_and_m(tmp_path, segments):
    cell = ResArray("res_xhigh_po", 1.41, 2.0, segments, dummies=False, connect="parallel")
    strips = read_resistors(cell.write(tmp_path)).strips
    assert len(strips) == segments
    assert all(set(s.ends) == {"P", "M"} for s in strips)


def test_dummy_strips_tie_to_the_body_at_both_ends(tmp_path):
    read = read_resistors(ResArray("res_xhigh_po", 1.41, 1.4, 6, dummies=True).write(tmp_path))
    assert [s.ends for s in read.strips[:1] + read.strips[-1:]] == [("B", "B"), ("B", "B")]
    assert len(active(read.strips)) == 6
    assert read.tap_nets == {"B"}


def test_no_dummies_means_none_drawn(tmp_path):
    strips = read_resistors(ResArray(segments=3, dummies=False).write(tmp_path)).strips
    assert len(strips) == 3 and "B" not in {net for s in strips for net in s.ends}


def test_tap_points_are_ports_on_their_nodes(tmp_path):
    cell = ResArray("res_xhigh_po", 0.35, 1.0, 6, points={"Q1": 1, "MID": 3, "Q5": 5})
    assert [p.name for p in cell.ports] == ["P", "M", "B", "Q1", "MID", "Q5"]
    nets = chain(active(read_resistors(cell.write(tmp_path)).strips))
    assert [nets[1], nets[3], nets[5]] == ["Q1", "MID", "Q5"]
    assert nets[0] == "P" and nets[6] == "M"


def test_ring_around_the_array_is_the_body(tmp_path):
    inner = ResArray("res_xhigh_po", 0.35, 3.0, 5, dummies=True, points={"MID": 2}, taps=False)
    cell = GuardRing(inner, "ptap")
    assert [p.name for p in cell.ports] == ["P", "M", "B", "MID"]
    gds = cell.write(tmp_path)
    read = read_resistors(gds)
    assert read.tap_nets == {"B"}
    assert chain(active(read.strips))[2] == "MID"
    rings = [p for p in region(gds, "tap").merged().each() if p.holes() == 1]
    assert len(rings) == 1
    hole = db.Polygon(list(rings[0].each_point_hole(0))).bbox()
    inside = region(gds, "urpm").bbox()
    assert (hole & inside) == inside


def test_nwell_ring_needs_the_array_taps():
    with pytest.raises(ValueError, match="ask for row taps"):
        GuardRing(ResArray(taps=False), "nwell")
    assert [p.name for p in GuardRing(ResArray(), "nwell").ports] == ["P", "M", "B", "NW"]


def test_body_without_taps_or_ring_has_no_pin(tmp_path):
    with pytest.raises(ValueError, match="port B has no pin on metal"):
        ResArray(segments=2, dummies=False, taps=False).write(tmp_path)


def test_every_port_is_labelled_on_met2(tmp_path):
    cell = ResArray("res_xhigh_po", 1.41, 1.4, 5, points={"MID": 2})
    assert set(texts(cell.write(tmp_path), "met2.pin")) == {"P", "M", "B", "MID"}


def test_marker_names_connection_pattern_and_ring(tmp_path):
    gds = ResArray(segments=4, dummies=False, connect="parallel", ring="none").write(tmp_path)
    assert texts(gds, "marker") == ["cabix ResArray parallel pattern=RRRR ring=none"]


# KIT CONSTRUCTION
@pytest.mark.parametrize("w, slots", [(0.35, 1), (0.69, 1), (1.41, 2), (2.85, 4), (5.73, 8)])
def test_each_terminal_holds_the_kit_count_of_licon_slots(tmp_path, w, slots):
    gds = ResArray("res_xhigh_po", w, 1.0, 1, dummies=False, name="one").write(tmp_path)
    cuts = [p.bbox() for p in region(gds, "licon").interacting(region(gds, "poly")).each()]
    assert len(cuts) == 2 * slots
    assert all((c.width(), c.height()) == (190, 2000) for c in cuts)


def test_id_layer_spans_the_body_and_ends_on_the_slots(tmp_path):
    gds = ResArray("res_xhigh_po", 1.41, 2.5, 1, dummies=False, name="one").write(tmp_path)
    body = region(gds, "polyres").bbox()
    assert body.height() == 2500
    cuts = [p.bbox() for p in region(gds, "licon").interacting(region(gds, "poly")).each()]
    assert {c.top for c in cuts if c.top <= body.bottom} == {body.bottom}
    assert {c.bottom for c in cuts if c.bottom >= body.top} == {body.top}


def test_urpm_widens_to_its_least_width_only_when_short(tmp_path):
    one = ResArray(segments=1, dummies=False, name="one").write(tmp_path)
    assert region(one, "urpm").bbox().width() == 1270
    wide = ResArray("res_xhigh_po", 1.41, 1.0, 2, dummies=False, name="wide").write(tmp_path)
    poly = region(wide, "poly").interacting(region(wide, "polyres")).bbox()
    assert region(wide, "urpm").bbox().width() == poly.width() + 400


def test_shortest_body_is_magics_not_the_generators():
    ResArray(length=0.51)
    with pytest.raises(ValueError, match=r"length = 0\.505 um is below the shortest res_xhigh_po body, 0\.51 um"):
        ResArray(length=0.505)


def test_shortest_body_takes_the_longer_of_the_two_limits():
    widths = sky130.resistor("res_xhigh_po").widths
    assert Resistor("res_xhigh_po", widths, 0.80).shortest == pytest.approx(0.80)
    assert Resistor("res_xhigh_po", widths, 0.30).shortest == pytest.approx(0.51)


# BAD INPUTS
@pytest.mark.parametrize("call, message", [
    (lambda: ResArray(w=0.5), r"w = 0\.5 um is not a drawn width of res_xhigh_po; "
                              r"the kit allows 0\.35, 0\.69, 1\.41, 2\.85 or 5\.73 um"),
    (lambda: ResArray(w=1.4), "not a drawn width"),
    (lambda: ResArray(w="wide"), "not a drawn width"),
    (lambda: ResArray(segments=0), "segments must be a whole number of strips, one or more, not 0"),
    (lambda: ResArray(segments=2.0), "segments must be a whole number"),
    (lambda: ResArray(segments=True), "segments must be a whole number"),
    (lambda: ResArray(length=0.3), "below the shortest res_xhigh_po body"),
    (lambda: ResArray(length=2.002), "not on the 0.005 um grid"),
    (lambda: ResArray("nokit"), "'nokit' is not in the sky130 resistor table"),
    (lambda: ResArray(connect="ladder"), "connect 'ladder' is not one of series, parallel"),
    (lambda: ResArray(points={"MID": 6}), r"tap point MID = 6 lies outside the inner nodes 1 to 5"),
    (lambda: ResArray(points={"MID": 0}), r"tap point MID = 0 lies outside"),
    (lambda: ResArray(points={"MID": 2.5}), r"tap point MID = 2\.5 lies outside"),
    (lambda: ResArray(points={"MID": 3}, connect="parallel"), "tap points MID need a series array"),
    (lambda: ResArray(points={"A": 3, "C": 3}), "tap points A and C both name node 3"),
    (lambda: ResArray(points={"B": 3}), "tap point name 'B' must be a new port name"),
    (lambda: ResArray(points={"n2": 3}), "tap point n2 = 3 takes the name of node 2"),
    (lambda: ResArray(points=[3]), "points must map port names to node numbers"),
    (lambda: ResArray(dummies=2), "dummies must be True or False"),
    (lambda: ResArray(ring="deep"), "ring 'deep' is not one of"),
])
def test_bad_inputs_name_the_problem(call, message):
    with pytest.raises(ValueError, match=message):
        call()
