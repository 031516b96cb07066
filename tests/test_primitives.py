import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from cabix import gallery
from cabix.check.layout import read, region, texts
from cabix.primitive import DiffPair, GuardRing, MimArray, Mirror, ResArray
from cabix.primitive.mirror import mirror_pattern

ROOT = Path(__file__).resolve().parent.parent


def roles(fingers, gates):
    return "".join(gates.get(f.gate, "D") for f in fingers)


def written(cell, tmp_path):
    return cell.write(tmp_path)


# PATTERN ORDER
@pytest.mark.parametrize("pattern", ["ABBA", "ABAB", "AABBBBAA", "ABABAB"])
def test_pattern_order_reads_back_from_gds(tmp_path, pattern):
    nf = len(pattern)
    cell = DiffPair("nfet_01v8_lvt", 1.0, 0.35, nf, pattern, dummies=1)
    fingers = read(written(cell, tmp_path))
    assert roles(fingers, {"GA": "A", "GB": "B"}) == "D" + pattern + "D"


def test_drains_and_source_follow_the_letters(tmp_path):
    fingers = read(written(DiffPair("pfet_01v8_lvt", 2.0, 0.35, 4, "ABBA"), tmp_path))
    for finger in fingers:
        side = {"GA": "DA", "GB": "DB"}[finger.gate]
        assert {finger.source, finger.drain} == {side, "S"}


def test_finger_counts_and_sizes_odd_and_even(tmp_path):
    for nf, pattern in ((6, "ABABAB"), (8, "ABBAABBA")):
        cell = DiffPair("nfet_01v8", 0.84, 0.15, nf, pattern, dummies=2, name=f"dp{nf}")
        fingers = read(written(cell, tmp_path))
        named = roles(fingers, {"GA": "A", "GB": "B"})
        assert named.count("A") == named.count("B") == nf // 2
        assert named.count("D") == 4
        assert all(f.w == pytest.approx(0.84) and f.l == pytest.approx(0.15) for f in fingers)


def test_dummies_are_shorted_to_the_body(tmp_path):
    fingers = read(written(DiffPair("nfet_03v3_nvt", 2.0, 0.5, 4, "ABBA", dummies=2), tmp_path))
    dummies = [f for f in fingers if f.gate not in ("GA", "GB")]
    assert len(dummies) == 4
    assert all(f.terminals == {"B"} for f in dummies)
    assert [f.gate for f in fingers[:2] + fingers[-2:]] == ["B"] * 4


def test_no_dummies_means_none_drawn(tmp_path):
    fingers = read(written(DiffPair("nfet_01v8", 1.0, 0.15, 4, "ABAB"), tmp_path))
    assert all(f.gate in ("GA", "GB") for f in fingers)


# MIRROR
@pytest.mark.parametrize("ratio", [(1, 1), (1, 2), (1, 4), (2, 3), (3, 1)])
def test_common_centroid_keeps_ratio_and_centroid(ratio):
    letters = mirror_pattern(ratio, "common_centroid")
    assert letters == letters[::-1]
    a, b = letters.count("A"), letters.count("B")
    assert a * ratio[1] == b * ratio[0]


def test_mirror_reads_back_with_common_centroid(tmp_path):
    fingers = read(written(Mirror("nfet_01v8_lvt", 2.0, 1.0, (1, 4), dummies=1), tmp_path))
    inputs = [f.x for f in fingers if f.gate == "IN" and "IN" in (f.source, f.drain)]
    outputs = [f.x for f in fingers if f.gate == "IN" and "OUT" in (f.source, f.drain)]
    assert (len(inputs), len(outputs)) == (1, 4)
    assert sum(inputs) / len(inputs) == pytest.approx(sum(outputs) / len(outputs), abs=0.005)


def test_interdigitated_mirror_keeps_ratio(tmp_path):
    fingers = read(written(Mirror("pfet_01v8", 1.0, 0.15, (1, 2), "interdigitated"), tmp_path))
    outputs = [f for f in fingers if "OUT" in (f.source, f.drain)]
    inputs = [f for f in fingers if "IN" in (f.source, f.drain)]
    assert (len(inputs), len(outputs)) == (1, 2)
    assert all(f.gate == "IN" for f in fingers)


# GUARD RINGS
@pytest.mark.parametrize("dev, kind", [
    ("nfet_01v8_lvt", "ptap"), ("pfet_01v8_lvt", "nwell"), ("nfet_01v8", "nwell"), ("pfet_01v8", "ptap"),
])
def test_ring_is_closed_around_the_cell(tmp_path, dev, kind):
    taps = (kind == "ptap") != dev.startswith("n")
    cell = GuardRing(DiffPair(dev, 1.0, 0.35, 4, "ABBA", taps=taps, ring=kind), kind)
    gds = written(cell, tmp_path)
    rings = [p for p in region(gds, "tap").merged().each() if p.holes() == 1]
    assert len(rings) == 1
    hole = db.Polygon(list(rings[0].each_point_hole(0))).bbox()
    for layer in ("diff", "poly"):
        inner = region(gds, layer).bbox()
        assert (hole & inner) == inner, layer


def test_ring_ties_the_body_or_adds_its_own_port():
    assert [p.name for p in GuardRing(DiffPair("nfet_01v8", 1.0, 0.15, 2, "AB", taps=False)).ports] == \
        ["DA", "DB", "GA", "GB", "S", "B"]
    assert [p.name for p in GuardRing(DiffPair("nfet_01v8", 1.0, 0.15, 2, "AB"), "nwell").ports][-1] == "NW"
    assert [p.name for p in GuardRing(DiffPair("pfet_01v8", 1.0, 0.15, 2, "AB"), "ptap").ports][-1] == "SUB"


def test_ring_without_body_tie_needs_row_taps():
    with pytest.raises(ValueError, match="ask for row taps"):
        GuardRing(DiffPair("nfet_01v8", 1.0, 0.15, 2, "AB", taps=False), "nwell")


# VIEWS
def test_spice_ports_and_sizes():
    cell = DiffPair("pfet_01v8_lvt", 2.0, 0.35, 4, "ABBA", dummies=1, name="dp")
    lines = cell.spice().splitlines()
    assert lines[0] == ".subckt dp DA DB GA GB S B"
    assert lines[1] == "XMA DA GA S B sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 m=2"
    assert lines[2] == "XMB DB GB S B sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 m=2"
    assert lines[-1] == ".ends dp"
    mirror = Mirror("nfet_01v8", 1.0, 0.5, (1, 4), name="m").spice().splitlines()
    assert mirror[0] == ".subckt m IN OUT S B"
    assert mirror[1].endswith("W=1 L=0.5 m=1") and mirror[1].startswith("XMA IN IN S B")
    assert mirror[2].endswith("W=1 L=0.5 m=4") and mirror[2].startswith("XMB OUT IN S B")


def test_symbol_pins_in_port_order():
    cell = Mirror("nfet_01v8", 1.0, 0.5, (1, 2))
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=inout\}", cell.symbol(), re.M)
    assert pins == ["IN", "OUT", "S", "B"]


def test_marker_names_primitive_pattern_and_ring(tmp_path):
    gds = written(GuardRing(DiffPair("nfet_01v8", 1.0, 0.15, 4, "ABAB", dummies=1, taps=False), "ptap"), tmp_path)
    assert texts(gds, "marker") == ["cabix DiffPair pattern=DABABD ring=ptap"]
    gds = written(Mirror("pfet_01v8", 1.0, 0.15, (1, 4), ring="none"), tmp_path)
    assert texts(gds, "marker") == ["cabix Mirror common_centroid pattern=BBABB ring=none"]


def test_every_port_is_labelled_on_metal(tmp_path):
    for cell in (DiffPair("nfet_01v8", 1.0, 0.15, 2, "AB"), GuardRing(Mirror("nfet_01v8", 1.0, 0.15, (1, 2), taps=False))):
        gds = written(cell, tmp_path)
        labels = set(texts(gds, "met1.pin")) | set(texts(gds, "met2.pin"))
        assert labels == {p.name for p in cell.ports}


def test_port_without_metal_fails_on_write(tmp_path):
    with pytest.raises(ValueError, match="port B has no pin on metal"):
        DiffPair("nfet_01v8", 1.0, 0.15, 2, "AB", taps=False).write(tmp_path)


def test_row_taps_reach_every_diffusion():
    DiffPair("nfet_01v8", 14.73, 0.15, 2, "AB")
    with pytest.raises(ValueError, match=r"more than 15\.0 um from its taps \(LU\.2\)"):
        DiffPair("nfet_01v8", 14.74, 0.15, 2, "AB")
    GuardRing(DiffPair("nfet_01v8", 40.0, 0.15, 2, "AB", taps=False), "ptap")


# BAD INPUTS
@pytest.mark.parametrize("call, message", [
    (lambda: DiffPair("nokit", 1.0, 0.15, 2, "AB"), "'nokit' is not in the sky130 device table"),
    (lambda: DiffPair("pfet_01v8_lvt", 1.0, 0.30, 2, "AB"), r"L = 0\.300 um is below the shortest model bin"),
    (lambda: DiffPair("nfet_03v3_nvt", 4.0, 1.0, 2, "AB"), r"L = 1\.000 um is above the longest model bin"),
    (lambda: DiffPair("nfet_01v8", 1.0, 0.15, 2, "ABCA"), "holds C; only A and B are allowed"),
    (lambda: DiffPair("nfet_01v8", 1.0, 0.15, 6, "ABBA"), "has 4 fingers, but nf = 6"),
    (lambda: DiffPair("nfet_01v8", 1.0, 0.15, 4, "AAAB"), "3 A and 1 B fingers"),
    (lambda: DiffPair("nfet_01v8", 1.0, 0.15, 0, ""), "nf must be a whole number"),
    (lambda: DiffPair("nfet_01v8", 1.0, 0.15, 2.0, "AB"), "nf must be a whole number"),
    (lambda: DiffPair("nfet_01v8", 1.0, 0.15, 2, "AB", dummies=-1), "dummies must be a whole number"),
    (lambda: DiffPair("nfet_01v8", 1.0, 0.155, 2, "AB"), "not on the 10 nm grid"),
    (lambda: DiffPair("nfet_01v8", 1.0, 0.15, 2, "AB", ring="deep"), "ring 'deep' is not one of"),
    (lambda: Mirror("nfet_01v8", 1.0, 0.15, (0, 4)), "ratio 0:4 needs at least one finger"),
    (lambda: Mirror("nfet_01v8", 1.0, 0.15, (1, 0)), "ratio 1:0 needs at least one finger"),
    (lambda: Mirror("nfet_01v8", 1.0, 0.15, (1, 2, 4)), "must be two whole numbers"),
    (lambda: Mirror("nfet_01v8", 1.0, 0.15, (1, 2), "spiral"), "pattern 'spiral' is not one of"),
])
def test_bad_inputs_name_the_problem(call, message):
    with pytest.raises(ValueError, match=message):
        call()


# GALLERY
def test_gallery_matches_the_signoff_configuration():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert config["library"]["cells"] == list(gallery.GALLERY)
    assert len(gallery.GALLERY) >= 12


# CALLS OF THE SPECIFICATION
def test_specification_calls_run_as_typed(tmp_path):
    cells = [
        DiffPair(dev='pfet_01v8_lvt', w=2.0, l=0.35, nf=8, pattern='ABBAABBA', dummies=2),
        Mirror(ratio=(1,4), pattern='common_centroid'),
        ResArray('res_xhigh_po', segments=6, dummies=True),
        MimArray('cap_mim_m3_1', units=16),
        GuardRing(kind='ptap'),
        GuardRing(kind='nwell'),
        GuardRing(kind='deep_nwell'),
    ]
    for cell in cells:
        gds = cell.write(tmp_path)
        assert gds.is_file() and gds.with_suffix(".spice").is_file() and gds.with_suffix(".sym").is_file()


@pytest.mark.parametrize("kind, nets", [("ptap", ["SUB"]), ("nwell", ["NW"]), ("deep_nwell", ["PW", "NW"])])
def test_empty_ring_is_one_net_on_its_port(tmp_path, kind, nets):
    cell = GuardRing(kind=kind)
    assert [p.name for p in cell.ports] == nets
    gds = written(cell, tmp_path)
    for layer in ("tap", "li", "met1"):
        pieces = list(region(gds, layer).merged().each())
        assert len(pieces) == len(nets) and all(p.holes() == 1 for p in pieces), layer
    assert sorted(texts(gds, "met1.pin")) == sorted(nets)

    # Each label sits on a ring of its own
    rings = list(region(gds, "met1").merged().each())
    owners = []
    for label in region(gds, "met1.pin").each():
        owners.append([i for i, ring in enumerate(rings) if ring.inside(label.bbox().center())])
    assert sorted(owner for found in owners for owner in found) == list(range(len(nets)))
    assert not region(gds, "diff") and not region(gds, "poly")
