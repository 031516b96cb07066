import importlib.util
from pathlib import Path

import pytest

from cabix import netlist, xschem
from cabix.block import note
from cabix.check import check_file

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "blocks" / "rcv1"
SIZES = FOLDER / "sizes.toml"

# The script is loaded under a name of its own, as other blocks' scripts are also named layout.py
spec = importlib.util.spec_from_file_location("rcv1_layout", FOLDER / "layout.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

# THE PLAN
# Transistors of the plan's rcv1 by our names: model, drain, gate, source, body, W, L, fingers
LVT, NATIVE, NMOS = "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt", "sky130_fd_pr__nfet_01v8"
TRANSISTORS = {
    "M1_MA": (LVT, "OUTA", "DQ", "S1", "VDDRX", 4, 1, 48),
    "M1_MB": (LVT, "OUTB", "VREF", "S1", "VDDRX", 4, 1, 48),
    "MT_MB": (LVT, "TD1", "PBIAS", "VDDRX", "VDDRX", 4, 1, 17),
    "MT_MA": (LVT, "VSR", "PBIAS", "VDDRX", "VDDRX", 4, 1, 4),
    "MS_MA": (LVT, "S1", "ENB", "TD1", "VDDRX", 4, 0.35, 4),
    "MS_MB": (LVT, "VSS", "EN", "TD1", "VDDRX", 4, 0.35, 4),
    "MRP_MA": (LVT, "VDR", "VREF", "VSR", "VDDRX", 4, 1, 6),
    "MO_MA": (NATIVE, "OTAX", "VDR", "OTAT", "VSS", 4, 0.57, 2),
    "MO_MB": (NATIVE, "PBIAS", "VSET", "OTAT", "VSS", 4, 0.57, 2),
    "MOL_MA": (LVT, "OTAX", "OTAX", "VDDRX", "VDDRX", 2, 1, 2),
    "MOL_MB": (LVT, "PBIAS", "OTAX", "VDDRX", "VDDRX", 2, 1, 2),
    "MOT_MA": (NMOS, "OTAT", "NB", "VSS", "VSS", 2, 1, 2),
}
RESISTOR = "sky130_fd_pr__res_xhigh_po_1p41"
LOAD_LENGTH = 8.225

# Series strings to VSS: first net, segments, and the nets named on the way
STRINGS = {
    "OUTA": (1, {}),
    "OUTB": (1, {}),
    "VDR": (8, {}),
    "VSR": (6, {}),
    "VDDRX": (16, {"VSET": 12}),
}


@pytest.fixture(scope="module")
def block():
    return layout.build(layout.read_sizes(SIZES))


@pytest.fixture(scope="module")
def gds(block, tmp_path_factory):
    return block.write(tmp_path_factory.mktemp("rcv1"))


def walk(resistors, start):
    """Segments from start down a series string to VSS, and where each named net lies on it."""
    count, named, net, used = 0, {}, start, set()
    while net != "VSS":
        following = [r for r in resistors if net in (r.r0, r.r1) and r.name not in used]
        assert len(following) == 1, f"{net} leads on to {len(following)} resistors"
        used.add(following[0].name)
        net = following[0].r1 if following[0].r0 == net else following[0].r0
        count += 1
        if net != "VSS" and not net.startswith("R_chain"):
            named[net] = count
    return count, named


# DEVICES
def test_transistors_are_the_plans(block):
    found = {d.name: (d.model, d.drain, d.gate, d.source, d.body, d.w, d.l, d.m)
             for d in block.devices if hasattr(d, "gate")}
    assert found == TRANSISTORS


def test_loads_and_strings_are_the_plans(block):
    resistors = [d for d in block.devices if hasattr(d, "r0")]
    assert {(r.model, r.l, r.body) for r in resistors} == {(RESISTOR, LOAD_LENGTH, "VSS")}
    strings = [r for r in resistors if not r.name.startswith("R_ZERO")]
    for start, (segments, named) in STRINGS.items():
        assert walk(strings, start) == (segments, named), start
    assert len(strings) == sum(segments for segments, _ in STRINGS.values())


def test_miller_network_runs_from_pbias_through_the_zero_to_vdr(block):
    zero = [(d.r0, d.r1) for d in block.devices if hasattr(d, "r0") and d.name.startswith("R_ZERO")]
    capacitors = {(d.top, d.bottom, d.w, d.l) for d in block.devices if hasattr(d, "top")}
    assert zero == [("ZC", "VDR")]
    assert capacitors == {("PBIAS", "ZC", 11.0, 11.0)}
    assert sum(1 for d in block.devices if hasattr(d, "top")) == 4


def test_loads_stand_symmetric_about_the_replica_string(block):
    order = [d.name for d in block.devices if hasattr(d, "r0")]
    replica = [index for index, name in enumerate(order) if name.startswith("R_REP")]
    middle = (replica[0] + replica[-1]) / 2
    assert middle - order.index("R_LA") == order.index("R_LB") - middle == 4.5


def test_ports_follow_the_plans_subckt_line(block):
    assert [p.name for p in block.ports] == ["VDDRX", "VSS", "DQ", "VREF", "EN", "ENB", "NB", "OUTA", "OUTB"]


# SCHEMATIC
def test_committed_schematic_is_the_scripts(block):
    assert (FOLDER / "rcv1.sch").read_text() == block.schematic(note("rcv1"))
    assert (FOLDER / "rcv1.sym").read_text() == block.symbol()


def test_committed_schematic_netlists_as_the_layouts_devices(block, tmp_path):
    text = xschem.netlist(FOLDER / "rcv1.sch", tmp_path)
    differences = netlist.compare(netlist.subckt(block.spice(), "rcv1"), netlist.subckt(text, "rcv1"))
    assert not differences, "\n".join(differences)


# LAYOUT
def test_every_marked_row_passes_cabix_check(gds):
    rows = check_file(gds)
    assert len(rows) == 5
    assert all(row.passed for row in rows), "\n".join(row.line() for row in rows)


def test_main_writes_the_block(tmp_path, capsys):
    assert layout.main(["--out", str(tmp_path)]) == 0
    assert (tmp_path / "rcv1.gds").is_file() and (tmp_path / "rcv1.spice").is_file()


# MIRROR FINGERS
@pytest.mark.parametrize("a, b", [(4, 17), (4, 8), (4, 9), (2, 2), (2, 32)])
def test_mirror_draws_exact_finger_counts(a, b):
    counts = {d.name: d.m for d in layout.mirror("pfet_01v8_lvt", 4.0, 1.0, a, b, diode=False).devices}
    assert counts == {"MA": a, "MB": b}


@pytest.mark.parametrize("a, b", [(1, 1), (3, 5)])
def test_mirror_with_both_counts_odd_fails(a, b):
    with pytest.raises(ValueError, match=f"{a}:{b} fingers have no common-centroid pattern"):
        layout.mirror("pfet_01v8_lvt", 4.0, 1.0, a, b, diode=True)


# SIZES FILE
def edited(tmp_path, old, new):
    text = SIZES.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("[rcv1.ota]", "[rcv1.other]", r"no section \[rcv1.ota\]"),
    ("fingers = 48\n", "", r"\[rcv1.pair\] has no fingers"),
    ("fingers = 48", 'fingers = "many"', r"\[rcv1.pair\] fingers = 'many' is not a whole number"),
    ("fingers = 48", "fingers = 0", r"\[rcv1.pair\] fingers = 0 is not a whole number of one or more"),
    ("fingers = 48", "fingers = 47", r"\[rcv1.pair\] fingers = 47 is odd"),
    ("fingers = 48", "fingers = 48.0", r"\[rcv1.pair\] fingers = 48.0 is not a whole number"),
    ("length = 8.225", "length = -8.225", r"\[rcv1.load\] length = -8.225 is not a length"),
    ("length = 8.225", "length = true", r"\[rcv1.load\] length = True is not a length"),
    ("pair_fingers = 2", "pair_fingers = 3", r"\[rcv1.ota\] pair_fingers = 3 is odd"),
    ("set_tap = 4", "set_tap = 16", r"\[rcv1.replica\] set_tap = 16 must lie inside"),
    ('mode = "tracking"', 'mode = "mirror"', r"\[rcv1.tail\] mode = 'mirror'"),
    ('well = "vdd"', 'well = "source"', r"\[rcv1.pair\] well = 'source'"),
    ("w = 1.41", "w = 1.4 1", "not TOML"),
])
def test_garbled_sizes_fail_naming_the_value(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        layout.read_sizes(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ('[rcv1.tail]\nmode = "tracking"\ndev = "pfet_01v8_lvt"', '[rcv1.tail]\nmode = "tracking"\ndev = "nokit"',
     r"\[rcv1.tail\] device 'nokit'"),
    ("w = 1.41", "w = 1.4", r"\[rcv1.load\] ResArray: w = 1.4 um is not a drawn width"),
    ("pair_l = 0.57", "pair_l = 0.35", r"\[rcv1.ota\] nfet_03v3_nvt: L = 0.350 um is below"),
    ("replica_fingers = 4", "replica_fingers = 3", r"\[rcv1.tail\] 3:17 fingers have no common-centroid pattern"),
])
def test_sizes_the_primitives_refuse_fail_naming_the_section(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        layout.build(layout.read_sizes(edited(tmp_path, old, new)))


def test_main_reports_a_garbled_file_and_writes_nothing(tmp_path, capsys):
    sizes = edited(tmp_path, "fingers = 48", "fingers = x")
    out = tmp_path / "out"
    assert layout.main(["--sizes", str(sizes), "--out", str(out)]) == 1
    assert "rcv1 layout:" in capsys.readouterr().err
    assert not out.exists()


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no sizes file"):
        layout.read_sizes(tmp_path / "absent.toml")
