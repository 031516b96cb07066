import re

import klayout.db as db
import pytest

from cabix.primitive import GuardRing, MimArray
from cabix.primitive.mimarray import array_shape
from gds_read import region, texts, tracer


def plate_nets(path):
    """Net of each top plate, by its centre in um, and the nets that the met3 sheet carries.

    KLayout traces the GDS alone: via3 on capm joins the top plate to met4,
    via3 beside it joins met4 to met3.
    """
    trace = tracer(path)
    l2n, top, layer = trace.l2n, trace.top, trace.layer

    capm, via3, met3, met4 = layer("capm"), layer("via3"), layer("met3"), layer("met4")
    via3_on = via3 & capm
    via3_off = via3 - capm
    met3_label = trace.text("met3.pin", "met3_label")
    met4_label = trace.text("met4.pin", "met4_label")
    for conductor in (capm, met3, met4):
        l2n.connect(conductor)
    for a, b in ((capm, via3_on), (via3_on, met4), (met3, via3_off), (via3_off, met4),
                 (met3, met3_label), (met4, met4_label)):
        l2n.connect(a, b)
    l2n.extract_netlist()

    plates = {}
    for polygon in capm.merged().each():
        centre = polygon.bbox().center()
        net = l2n.probe_net(capm, db.DPoint(centre.x / 1000, centre.y / 1000))
        plates[(centre.x / 1000, centre.y / 1000)] = net.expanded_name() if net else ""
    circuit = l2n.netlist().circuit_by_name(top.name)
    sheets = [net.expanded_name() for net in circuit.each_net()
              if not l2n.shapes_of_net(net, met3, True).is_empty()]
    return plates, sheets


def written(cell, tmp_path):
    return cell.write(tmp_path)


# CALLS OF THE SPECIFICATION
def test_specification_call_writes_its_views(tmp_path):
    cell = MimArray('cap_mim_m3_1', units=16)
    gds = cell.write(tmp_path)
    assert gds.is_file()
    assert gds.with_suffix(".spice").is_file()
    assert gds.with_suffix(".sym").is_file()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=inout\}", gds.with_suffix(".sym").read_text(), re.M)
    assert pins == ["TOP", "BOT"]


# VIEWS
def test_spice_lists_each_unit_top_plate_first():
    lines = MimArray(units=4, unit=(4.0, 6.0), name="mim").spice().splitlines()
    assert lines[0] == ".subckt mim TOP BOT"
    assert lines[1:-1] == [f"XC{i} TOP BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=6 MF=1 m=1" for i in range(1, 5)]
    assert lines[-1] == ".ends mim"


def test_dummies_stay_out_of_the_spice():
    cell = MimArray(units=4, dummies=True)
    assert [d.name for d in cell.devices] == ["C1", "C2", "C3", "C4"]


def test_device_record_for_the_schematic():
    unit = MimArray(units=1, unit=(2.5, 3.0)).devices[0]
    assert unit.symbol == "sky130_fd_pr/cap_mim_m3_1.sym"
    assert unit.pins == {"c0": "TOP", "c1": "BOT"}
    assert unit.props == {"W": "2.5", "L": "3", "MF": "1", "model": "cap_mim_m3_1"}


def test_ports_are_labelled_on_their_metals(tmp_path):
    gds = written(MimArray(units=4), tmp_path)
    assert texts(gds, "met4.pin") == ["TOP"]
    assert texts(gds, "met3.pin") == ["BOT"]


# ARRAY SHAPE
@pytest.mark.parametrize("units, shape", [
    (1, (1, 1)), (2, (1, 2)), (4, (2, 2)), (6, (2, 3)), (7, (1, 7)), (12, (3, 4)), (16, (4, 4)), (18, (3, 6)),
])
def test_array_shape_is_as_square_as_the_count_allows(units, shape):
    assert array_shape(units) == shape


@pytest.mark.parametrize("units, dummies, columns, rows", [
    (6, False, 3, 2), (16, False, 4, 4), (6, True, 5, 4), (4, True, 4, 4),
])
def test_drawn_plates_form_the_grid(tmp_path, units, dummies, columns, rows):
    gds = written(MimArray(units=units, unit=(2.0, 3.0), dummies=dummies), tmp_path)
    plates = list(region(gds, "capm").merged().each())
    assert len(plates) == columns * rows
    assert len({p.bbox().left for p in plates}) == columns
    assert len({p.bbox().bottom for p in plates}) == rows
    assert {(p.bbox().width(), p.bbox().height()) for p in plates} == {(2000, 3000)}


@pytest.mark.parametrize("unit", [(4.0, 6.0), (6.0, 4.0)])
def test_unit_width_runs_along_x_both_ways(tmp_path, unit):
    gds = written(MimArray(units=2, unit=unit), tmp_path)
    sizes = {(p.bbox().width(), p.bbox().height()) for p in region(gds, "capm").merged().each()}
    assert sizes == {(round(unit[0] * 1000), round(unit[1] * 1000))}


# NETS
@pytest.mark.parametrize("units", [1, 4, 6, 16])
def test_top_and_bottom_plates_are_one_net_each(tmp_path, units):
    plates, sheets = plate_nets(written(MimArray(units=units, unit=(3.0, 2.0)), tmp_path))
    assert len(plates) == units
    assert set(plates.values()) == {"TOP"}
    assert sheets == ["BOT"]


@pytest.mark.parametrize("units", [1, 4, 6])
def test_dummy_top_plates_tie_to_the_bottom_plate(tmp_path, units):
    cell = MimArray(units=units, unit=(5.0, 5.0), dummies=True)
    plates, sheets = plate_nets(written(cell, tmp_path))
    rows, columns = cell.array
    dummies = (rows + 2) * (columns + 2) - units
    assert sorted(plates.values()) == ["BOT"] * dummies + ["TOP"] * units
    assert sheets == ["BOT"]

    # The ring encloses the active units
    xs = sorted({x for x, _ in plates})
    ys = sorted({y for _, y in plates})
    ring = {(x, y) for (x, y) in plates if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])}
    assert {plates[key] for key in ring} == {"BOT"}


# BAD INPUTS
def test_least_unit_is_drawn():
    assert len(MimArray(units=1, unit=(1.0, 1.0)).devices) == 1


@pytest.mark.parametrize("call, message", [
    (lambda: MimArray(unit=(0.995, 5.0)), r"unit W = 0\.995 um is under the least top plate width of 1\.000 um \(capm\.1\)"),
    (lambda: MimArray(unit=(5.0, 0.995)), r"unit L = 0\.995 um is under the least top plate width of 1\.000 um \(capm\.1\)"),
    (lambda: MimArray(units=0), "units must be a whole number of at least 1, not 0"),
    (lambda: MimArray(units=2.5), "units must be a whole number of at least 1, not 2.5"),
    (lambda: MimArray(units=16.0), "units must be a whole number of at least 1, not 16.0"),
    (lambda: MimArray(units="16"), "units must be a whole number of at least 1, not '16'"),
    (lambda: MimArray(units=True), "units must be a whole number of at least 1, not True"),
    (lambda: MimArray("nokit"), "capacitor 'nokit' is not in the sky130 capacitor table; only cap_mim_m3_1 is built"),
    (lambda: MimArray(unit=(5.0,)), r"unit \(5\.0,\) must be two lengths in um, W and L"),
    (lambda: MimArray(unit="5x5"), "unit '5x5' must be two lengths in um, W and L"),
    (lambda: MimArray(unit=(5.0, "5")), "unit L '5' must be a length in um"),
    (lambda: MimArray(unit=(5.002, 5.0)), r"unit W = 5\.002 um is not on the 5 nm grid"),
    (lambda: MimArray(dummies=1), "dummies must be True or False, not 1"),
])
def test_bad_inputs_name_the_problem(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_array_has_no_row_for_a_guard_ring():
    with pytest.raises(ValueError, match="has no device row to ring"):
        GuardRing(MimArray(units=4), "ptap")


# STAND-IN FOR THE RATIO ROW
# Magic counts met4 over the top plates as coupling to met3, though the plate
# lies between them on TOP (signoff/pending, primitives:spec:mimarray_ratio).
# This estimate counts only the met4 that lies outside the plates, with the
# tech file's met4-to-met3 area and edge coefficients, against the row's 3 %.
MET4_MET3_AREA = 84.03e-18
MET4_MET3_EDGE = 70.52e-18
MIM_AREA = 2.0e-15
MIM_GROWTH = 0.15


def test_wiring_outside_the_plates_stays_within_the_ratio_row(tmp_path):
    cell = MimArray('cap_mim_m3_1', units=16)
    gds = cell.write(tmp_path)
    strap = region(gds, "met4") - region(gds, "capm")
    over_met3 = strap & region(gds, "met3")
    area = over_met3.area() * 1e-6
    edges = over_met3.edges().length() * 1e-3
    wiring = area * MET4_MET3_AREA + edges * MET4_MET3_EDGE

    w, l = 5.0, 5.0
    units = 16 * MIM_AREA * (w + MIM_GROWTH) * (l + MIM_GROWTH)
    assert units == pytest.approx(848.7e-15, rel=1e-3)
    assert area > 0 and 1.0 < (units + wiring) / units < 1.03
