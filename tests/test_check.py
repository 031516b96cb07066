from fractions import Fraction

import klayout.db as db
import pytest

from cabix import gallery
from cabix.cell import Cell
from cabix.check import check_file
from cabix.check.layout import Drawing, Finger, read
from cabix.check.rings import closed
from cabix.check.rows import ends, letters, parse
from cabix.cli import main
from cabix.pdk.sky130 import LAYERS
from cabix.primitive import DiffPair, GuardRing, Mirror, ResArray
from cabix.primitive.guardring import ring_boxes


# EDITING A DRAWN GDS
def edit(path, change):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    change(layout, top)
    layout.write(str(path))
    return path


def shapes(layout, top, name):
    return top.shapes(layout.layer(*LAYERS[name]))


def draw(layout, top, name, *boxes):
    for box in boxes:
        shapes(layout, top, name).insert(db.Box(*box))


def cut(path, name, box):
    def change(layout, top):
        layer = shapes(layout, top, name)
        kept = db.Region(layer) - db.Region(db.Box(*box))
        layer.clear()
        layer.insert(kept)
    return edit(path, change)


def rewrite_marker(path, old, new):
    def change(layout, top):
        for shape in shapes(layout, top, "marker").each():
            shape.text_string = shape.text_string.replace(old, new)
    return edit(path, change)


def move_gate(path, index, dx):
    """Move the poly strip of one finger sideways; its contact pad stays where it was."""
    gate = read(path)[index].box

    def change(layout, top):
        for shape in shapes(layout, top, "poly").each():
            box = shape.bbox()
            if (box.left, box.right) == (gate.left, gate.right) and box.bottom < gate.bottom:
                shape.transform(db.Trans(dx, 0))
    return edit(path, change)


def float_gate(path, index):
    """Take the licon off one finger's gate pad, so its gate is no longer wired."""
    gate = read(path)[index].box

    def change(layout, top):
        layer = shapes(layout, top, "licon")
        for shape in list(layer.each()):
            box = shape.bbox()
            if box.center().x == gate.center().x and box.bottom > gate.top:
                layer.erase(shape)
    return edit(path, change)


def ring_gap(path, layer="tap", pick=min):
    """Cut a 5 nm slot across the left side of a closed ring on a layer, the smallest by default."""
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS[layer])))
    ring, holes = pick(closed(region), key=lambda found: found[0].bbox().area())
    outer, inner = ring.bbox(), holes[0].bbox()
    middle = outer.center().y
    return cut(path, layer, (outer.left, middle, inner.left, middle + 5))


def one(path):
    rows = check_file(path)
    assert len(rows) == 1
    return rows[0]


def rules(row):
    return [rule for rule, _ in row.failures]


# RINGS
def ringed(kind, tmp_path):
    dev = "nfet_01v8_lvt" if kind == "ptap" else "pfet_01v8_lvt"
    cell = GuardRing(DiffPair(dev, 1.0, 0.35, 4, "ABBA", dummies=1, taps=False), kind, name=f"ring_{kind}")
    return cell.write(tmp_path)


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_closed_ring_of_the_named_kind_passes(tmp_path, kind):
    row = one(ringed(kind, tmp_path))
    assert row.passed, row.line()
    assert row.found == {kind}
    assert f"enclosing={kind}  pass" in row.line()


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_ring_with_a_one_grid_gap_fails(tmp_path, kind):
    row = one(ring_gap(ringed(kind, tmp_path)))
    assert rules(row) == ["ring"]
    assert row.found == set()
    assert f"FAIL ring (marker asks {kind})" in row.line()


@pytest.mark.parametrize("kind, dev", [("ptap", "nfet_01v8_lvt"), ("nwell", "pfet_01v8_lvt")])
def test_ring_absent_fails(tmp_path, kind, dev):
    row = one(DiffPair(dev, 1.0, 0.35, 4, "ABBA", dummies=1, ring=kind).write(tmp_path))
    assert rules(row) == ["ring"]
    assert "enclosing=none" in row.line()


def test_ring_of_the_other_kind_fails(tmp_path):
    path = rewrite_marker(ringed("ptap", tmp_path), "ring=ptap", "ring=nwell")
    row = one(path)
    assert rules(row) == ["ring"]
    assert row.found == {"ptap"}


def test_ring_none_asks_for_nothing(tmp_path):
    row = one(DiffPair("nfet_01v8_lvt", 1.0, 0.35, 4, "ABBA", dummies=1, ring="none").write(tmp_path))
    assert row.passed and row.found == set()


# DEEP N-WELL
def deep_nwell(tmp_path, deep=True, well_edge=True):
    """An NMOS pair with row taps in a deep n-well, its n-well ring with n+ tap and a p+ tap ring.

    Drawn here with klayout.db on the layers the check reads; no licons or
    metal tie the rings.
    """
    path = DiffPair("nfet_01v8_lvt", 1.0, 0.35, 4, "ABBA", dummies=1, ring="ptap").write(tmp_path)
    rewrite_marker(path, "ring=ptap", "ring=deep_nwell")

    def change(layout, top):
        row = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
        row += db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["tap"])))
        box = row.bbox()
        x1, y1, x2, y2 = box.left - 500, box.bottom - 500, box.right + 500, box.top + 500
        ptap = ring_boxes(x1 - 290, y1 - 290, x2 + 290, y2 + 290, 290)
        draw(layout, top, "tap", *ptap)
        draw(layout, top, "psdm", *ring_boxes(x1 - 415, y1 - 415, x2 + 415, y2 + 415, 540))

        well = (x1 - 2000, y1 - 2000, x2 + 2000, y2 + 2000)
        draw(layout, top, "nwell", *ring_boxes(*well, 1500))
        ntap = ring_boxes(well[0] + 600, well[1] + 600, well[2] - 600, well[3] - 600, 290)
        draw(layout, top, "tap", *ntap)
        draw(layout, top, "nsdm", *ring_boxes(well[0] + 475, well[1] + 475, well[2] - 475, well[3] - 475, 540))

        # The deep n-well's edge runs under the middle of the n-well ring, or inside its opening
        edge = 750 if well_edge else 1800
        if deep:
            draw(layout, top, "dnwell", (well[0] + edge, well[1] + edge, well[2] - edge, well[3] - edge))
    return edit(path, change)


def test_deep_nwell_with_its_rings_passes(tmp_path):
    row = one(deep_nwell(tmp_path))
    assert row.passed, row.line()
    assert row.found == {"deep_nwell", "nwell", "ptap"}
    assert "enclosing=deep_nwell  pass" in row.line()


@pytest.mark.parametrize("layer, pick, found", [
    ("nwell", min, {"ptap"}),
    ("tap", max, {"ptap"}),
    ("tap", min, {"nwell"}),
])
def test_deep_nwell_with_a_gap_in_one_ring_fails(tmp_path, layer, pick, found):
    row = one(ring_gap(deep_nwell(tmp_path), layer, pick))
    assert rules(row) == ["ring"]
    assert row.found == found


def test_deep_nwell_absent_fails(tmp_path):
    row = one(deep_nwell(tmp_path, deep=False))
    assert rules(row) == ["ring"]
    assert row.found == {"nwell", "ptap"}
    assert "enclosing=nwell+ptap" in row.line()


def test_deep_nwell_edge_off_the_well_ring_fails(tmp_path):
    row = one(deep_nwell(tmp_path, well_edge=False))
    assert rules(row) == ["ring"]


# PATTERNS AND DUMMIES
def pair(tmp_path, pattern="ABBA", dummies=1, dev="nfet_01v8_lvt", w=1.0, l=0.35):
    cell = DiffPair(dev, w, l, len(pattern), pattern, dummies=dummies, ring="none", name="pair")
    return cell.write(tmp_path)


def test_abba_with_dummies_passes(tmp_path):
    row = one(pair(tmp_path))
    assert row.passed, row.line()
    assert row.reads == "DABBAD" and row.dummies == (1, 1)
    assert row.difference == (0, 0)


def test_abab_fails_on_symmetry(tmp_path):
    row = one(pair(tmp_path, "ABAB"))
    assert rules(row) == ["symmetry"]


def test_abba_without_dummies_fails(tmp_path):
    row = one(pair(tmp_path, dummies=0))
    assert rules(row) == ["dummies"]
    assert row.dummies == (0, 0)


@pytest.mark.parametrize("index, dummies", [(0, (0, 1)), (5, (1, 0))])
def test_dummy_with_its_gate_off_the_body_fails(tmp_path, index, dummies):
    row = one(float_gate(pair(tmp_path), index))
    assert rules(row) == ["dummies"]
    assert row.dummies == dummies
    assert f"finger {index + 1} gate off the body" in row.line()


@pytest.mark.parametrize("read, found", [("DABBAD", (1, 1)), ("ABBADD", (0, 2)), ("DDABBA", (2, 0)), ("DDD", (3, 0))])
def test_dummies_are_counted_from_each_end(read, found):
    assert ends(read) == found


def test_row_that_reads_otherwise_than_its_marker_fails(tmp_path):
    path = rewrite_marker(pair(tmp_path, "ABAB"), "pattern=DABABD", "pattern=DABBAD")
    row = one(path)
    assert row.reads == "DABABD"
    assert rules(row) == ["symmetry", "pattern"]


# CENTROIDS
# DABBAD: fingers 1 and 4 are A, 2 and 3 are B. Moving one gate by d moves its side's centroid by d / 2.
@pytest.mark.parametrize("index, dx, difference", [
    (1, -10, 5),     # A left of B by one grid
    (2, -10, -5),    # B left of A by one grid
])
def test_centroids_one_grid_apart_fail(tmp_path, index, dx, difference):
    row = one(move_gate(pair(tmp_path), index, dx))
    assert row.difference == (difference, 0)
    assert rules(row) == ["symmetry"]


@pytest.mark.parametrize("index, dx, difference", [
    (1, -5, Fraction(5, 2)),
    (1, 5, Fraction(-5, 2)),
    (2, -5, Fraction(-5, 2)),
])
def test_centroids_under_one_grid_apart_pass(tmp_path, index, dx, difference):
    row = one(move_gate(pair(tmp_path), index, dx))
    assert row.difference == (difference, 0)
    assert row.passed, row.line()


def raise_gate(path, index, dy):
    """Move the diffusion under one gate up by dy, so that finger keeps its width."""
    gate = read(path)[index].box
    cut(path, "diff", (gate.left, gate.bottom, gate.right, gate.bottom + dy))

    def change(layout, top):
        draw(layout, top, "diff", (gate.left, gate.top, gate.right, gate.top + dy))
    return edit(path, change)


@pytest.mark.parametrize("index, dy, difference, passes", [
    (1, 10, -5, False),              # A above B by one grid
    (2, 10, 5, False),               # B above A by one grid
    (1, 5, Fraction(-5, 2), True),
    (2, 5, Fraction(5, 2), True),
])
def test_centroids_apart_in_y(tmp_path, index, dy, difference, passes):
    row = one(raise_gate(pair(tmp_path), index, dy))
    assert row.difference == (0, difference)
    assert row.passed == passes, row.line()


def test_centroid_is_weighted_by_finger_width(tmp_path):
    """30 nm of diffusion cut from under the first A gate: that finger is 970 nm wide, centred at 515 nm."""
    path = pair(tmp_path)
    fingers = read(path)
    first, second = fingers[1].box, fingers[4].box
    row = one(cut(path, "diff", (first.left, first.bottom, first.right, first.bottom + 30)))
    x = Fraction(970 * first.center().x + 1000 * second.center().x, 1970)
    y = Fraction(970 * 515 + 1000 * 500, 1970)
    assert row.a == (x, y)
    assert rules(row) == ["symmetry"]


def test_hand_worked_centroids_of_abab(tmp_path, capsys):
    """ABAB of nfet_01v8, W 1 um, L 0.5 um, no dummies, drawn as two islands AB | AB.

    Each island starts with licon.11 + licon.1 + licon.5c = 55 + 170 + 60 = 285 nm
    of diffusion before its first gate, and its two gates stand one pitch apart,
    L + 2 x licon.11 + licon.1 = 500 + 110 + 170 = 780 nm. The second island starts
    at 285 + 500 + 280 + 500 + 285 + 270 (difftap.3) = 2120 nm.

    A: 285 + 250 = 535 and 2120 + 535 = 2655, centroid 1595 nm
    B: 535 + 780 = 1315 and 2655 + 780 = 3435, centroid 2375 nm
    B - A = 780 nm, one pitch, and y = W / 2 = 500 nm.
    """
    path = pair(tmp_path, "ABAB", dummies=0, dev="nfet_01v8", l=0.5)
    assert main(["check", str(path)]) == 1
    line = capsys.readouterr().out.strip()
    assert "A=(1595.0, 500.0) B=(2375.0, 500.0) B-A=(780.0, 0.0) nm" in line


# MIRRORS
def test_common_centroid_mirror_in_a_ring_passes(tmp_path):
    cell = GuardRing(Mirror("nfet_01v8_lvt", 2.0, 1.0, (1, 4), dummies=1, taps=False), "ptap")
    row = one(cell.write(tmp_path))
    assert row.passed, row.line()
    assert row.reads == "DBBABBD"


def test_mirror_sides_come_from_the_diode(tmp_path):
    path = Mirror("nfet_01v8_lvt", 1.0, 0.5, (1, 2), dummies=1, ring="none").write(tmp_path)
    row = one(move_gate(path, 2, -10))
    assert row.reads == "DBABD"
    assert row.difference == (10, 0)
    assert rules(row) == ["symmetry"]


def test_common_gate_mirror_reads_its_sides_from_the_drains(tmp_path):
    cell = GuardRing(Mirror("nfet_01v8", 2.0, 1.0, (1, 8), units=2, diode=False), "ptap")
    row = one(cell.write(tmp_path))
    assert row.reads == "BBBBABBBBBBBBABBBB"
    assert row.passed, row.line()


# DBABD: moving the A gate by d moves A's centroid by d, moving one B gate moves B's by d / 2
@pytest.mark.parametrize("index, difference", [(2, (10, 0)), (1, (-5, 0))])
def test_common_gate_mirror_with_a_moved_gate_fails(tmp_path, index, difference):
    path = Mirror("nfet_01v8_lvt", 1.0, 0.5, (1, 2), dummies=1, ring="none", diode=False).write(tmp_path)
    row = one(move_gate(path, index, -10))
    assert row.reads == "DBABD"
    assert row.difference == difference
    assert rules(row) == ["symmetry"]


def test_common_gate_mirror_that_reads_otherwise_than_its_marker_fails(tmp_path):
    path = Mirror("nfet_01v8_lvt", 1.0, 0.5, (1, 2), dummies=1, ring="none", diode=False).write(tmp_path)
    row = one(rewrite_marker(path, "pattern=DBABD", "pattern=DABBD"))
    assert row.reads == "DABAD"
    assert "pattern" in rules(row)


def test_common_gate_fingers_that_share_no_source_read_as_neither():
    marker = parse("cabix Mirror common_centroid pattern=AB ring=none", 0, 0)
    fingers = [Finger(db.Box(0, 0, 150, 1000), "G", "S1", "IN", "B"),
               Finger(db.Box(500, 0, 650, 1000), "G", "S2", "OUT", "B")]
    assert letters(marker, fingers) == "??"


def test_common_gate_mirror_in_a_ring_passes(tmp_path):
    cell = GuardRing(Mirror("pfet_01v8_lvt", 4.0, 1.0, (4, 17), dummies=1, taps=False, diode=False), "nwell")
    row = one(cell.write(tmp_path))
    assert row.passed, row.line()
    assert row.reads == "DAABBBBBBBBBBBBBBBBBAAD"


@pytest.mark.parametrize("dx", [-10, 10])
def test_common_gate_mirror_sides_come_from_the_input_drain(tmp_path, dx):
    path = Mirror("nfet_01v8_lvt", 1.0, 0.5, (1, 2), dummies=1, ring="none", diode=False).write(tmp_path)
    row = one(move_gate(path, 2, dx))
    assert row.reads == "DBABD"
    assert row.difference == (-dx, 0)
    assert rules(row) == ["symmetry"]


def test_interdigitated_mirror_is_not_held_to_a_centroid(tmp_path):
    path = Mirror("nfet_01v8_lvt", 1.0, 0.5, (1, 1), "interdigitated", ring="none").write(tmp_path)
    row = one(path)
    assert row.reads == "AB" and row.difference[0] != 0
    assert row.passed
    assert "(not held)" in row.line()


# RESISTOR ROWS
def resistor_rows(tmp_path, centres, strips=8, ring=True, name="res"):
    """Rows of vertical poly strips, each with a ResArray marker at its centre and a p+ tap ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    pitch, width, height = 1000, 350, 6000
    for centre in centres:
        first = centre - (strips - 1) * pitch // 2
        draw(layout, top, "poly", *[(first + i * pitch - width // 2, 0, first + i * pitch + width // 2, height)
                                    for i in range(strips)])
        top.shapes(layout.layer(*LAYERS["marker"])).insert(
            db.Text("cabix ResArray series pattern=DRRRRRRD ring=ptap", db.Trans(centre, height // 2)))
        if ring:
            x1, x2 = first - 1500, first + (strips - 1) * pitch + 1500
            draw(layout, top, "tap", *ring_boxes(x1, -1500, x2, height + 1500, 290))
            draw(layout, top, "psdm", *ring_boxes(x1 - 125, -1625, x2 + 125, height + 1625, 540))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_resistor_row_in_a_ring_passes(tmp_path):
    row = one(resistor_rows(tmp_path, [5000]))
    assert row.passed, row.line()
    assert row.strips == 8 and row.reads is None
    assert "strips=8  enclosing=ptap  pass" in row.line()


def test_resistor_row_without_a_ring_fails(tmp_path):
    row = one(resistor_rows(tmp_path, [5000], ring=False))
    assert rules(row) == ["ring"]


def test_resistor_ring_with_a_gap_fails(tmp_path):
    row = one(ring_gap(resistor_rows(tmp_path, [5000])))
    assert rules(row) == ["ring"]


def test_two_resistor_rows_each_take_their_own_strips(tmp_path):
    left, right = check_file(resistor_rows(tmp_path, [5000, 20000]))
    assert left.extent == (5000 - 3500 - 175, 5000 + 3500 + 175)
    assert right.extent == (20000 - 3500 - 175, 20000 + 3500 + 175)
    assert left.passed and right.passed


def test_resistor_row_with_fewer_strips_than_its_marker_is_an_error(tmp_path):
    row = one(resistor_rows(tmp_path, [5000], strips=6))
    assert "6 poly strips cross the marker's line, its pattern DRRRRRRD has 8" in row.error


def test_resistor_body_keeps_its_ends_apart(tmp_path):
    path = ResArray("res_xhigh_po", 1.41, 2.0, 1, dummies=True, taps=False, ring="none").write(tmp_path)
    drawing = Drawing(path)
    nets = {name: drawing.net("met2", x, y) for name, x, y in drawing.texts("met2.pin")}
    assert nets == {"P": "P", "M": "M", "B": "B"}


# ROWS THAT CAN'T BE TRACED
def test_two_rows_in_one_drawing_each_take_their_own_fingers(tmp_path):
    both = Cell("both")
    left = DiffPair("nfet_01v8_lvt", 1.0, 0.35, 4, "ABBA", dummies=1, ring="none")
    right = DiffPair("nfet_01v8_lvt", 1.0, 0.35, 4, "ABAB", dummies=2, ring="none")
    both.place(left, pins=True)
    both.place(right, dx=20000, pins=True)
    path = tmp_path / "both.gds"
    both.layout.write(str(path))
    first, second = sorted(check_file(path), key=lambda r: r.extent)
    assert first.reads == "DABBAD" and first.passed
    assert second.reads == "DDABABDD" and rules(second) == ["symmetry"]
    assert first.extent[1] < 20000 <= second.extent[0]


def test_marker_off_the_row_is_an_error(tmp_path):
    path = pair(tmp_path)

    def change(layout, top):
        for shape in shapes(layout, top, "marker").each():
            shape.transform(db.Trans(0, 5000))
    row = one(edit(path, change))
    assert "no finger row crosses the marker" in row.error


def test_finger_count_unlike_the_marker_is_an_error(tmp_path):
    row = one(rewrite_marker(pair(tmp_path), "pattern=DABBAD", "pattern=DDABBADD"))
    assert "the row at the marker has 6 fingers, its pattern DDABBADD has 8" in row.error


# BAD INPUTS
@pytest.mark.parametrize("text, message", [
    ("cabix DiffPair pattern=DAB?BAD ring=ptap", "garbled marker"),
    ("cabix DiffPair pattern=DADBBD ring=ptap", "with dummies D only at the ends"),
    ("cabix DiffPair pattern=DAAD ring=ptap", "needs A and B fingers"),
    ("cabix DiffPair pattern=DABBAD ring=deep", "ring deep is not one of"),
    ("cabix Mirror spiral pattern=DABBAD ring=ptap", "Mirror takes style common_centroid or interdigitated, not spiral"),
    ("cabix Mirror pattern=DABBAD ring=ptap", "interdigitated, not none"),
    ("cabix DiffPair tight pattern=DABBAD ring=ptap", "DiffPair takes style none, not tight"),
    ("cabix Pair pattern=DABBAD ring=ptap", "no primitive Pair"),
    ("DiffPair ABBA", "garbled marker"),
])
def test_garbled_marker_is_an_error(tmp_path, text, message):
    row = one(rewrite_marker(pair(tmp_path), "cabix DiffPair pattern=DABBAD ring=none", text))
    assert message in row.error
    assert not row.passed


def test_missing_file_is_an_error(tmp_path, capsys):
    assert main(["check", str(tmp_path / "nokit.gds")]) == 2
    assert "nokit.gds: no such file" in capsys.readouterr().err


def test_file_that_is_not_gds_is_an_error(tmp_path, capsys):
    path = tmp_path / "text.gds"
    path.write_text("no layout here\n")
    assert main(["check", str(path)]) == 2
    assert "not a GDS file" in capsys.readouterr().err


def test_truncated_gds_is_an_error(tmp_path, capsys):
    path = pair(tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    assert main(["check", str(path)]) == 2
    assert "unreadable GDS" in capsys.readouterr().err


def test_gds_in_another_database_unit_is_an_error(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.0005
    layout.create_cell("half")
    layout.write(str(tmp_path / "half.gds"))
    assert main(["check", str(tmp_path / "half.gds")]) == 2
    assert "database unit 0.0005 um, the check reads 0.001 um" in capsys.readouterr().err


def test_gds_without_markers_is_an_error(tmp_path, capsys):
    path = GuardRing(kind="ptap").write(tmp_path)
    assert main(["check", str(path)]) == 2
    assert "no cabix marker on layer 200/0" in capsys.readouterr().err


# COMMAND LINE
def test_exit_status_and_one_line_per_row(tmp_path, capsys):
    good = ringed("ptap", tmp_path)
    bad = pair(tmp_path, "ABAB")
    assert main(["check", str(good)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f'{good}  "cabix DiffPair pattern=DABBAD ring=ptap"')
    assert lines[0].endswith("pass")

    assert main(["check", str(good), str(bad)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and lines[1].endswith("FAIL symmetry")

    garbled = rewrite_marker(ringed("nwell", tmp_path), "ring=nwell", "ring=wells")
    assert main(["check", str(good), str(garbled)]) == 2
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and "ERROR garbled marker" in lines[1]


# GALLERY
def test_checked_cells_are_every_cell_of_their_kind(tmp_path):
    """Pairs with dummies, mirrors with a common centroid and resistor arrays, in a closed ring.

    A pair with an odd finger count per side can't hold a common centroid, so
    dp_nlvt_aba_bab_nwell is left out of make check.
    """
    assert set(gallery.CHECKED) <= set(gallery.GALLERY)
    for name in gallery.GALLERY:
        cell = gallery.build(name)
        if not cell.markers:
            continue
        row = one(cell.write(tmp_path))
        pattern = row.marker.split("pattern=")[1].split()[0]
        pair = "DiffPair" in row.marker and "D" in pattern and pattern.count("A") % 2 == 0
        mirror = "common_centroid" in row.marker
        resistors = "ResArray" in row.marker
        kind = (pair or mirror or resistors) and bool(row.found)
        assert kind == (name in gallery.CHECKED), name
        if kind:
            assert row.passed, row.line()
