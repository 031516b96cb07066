import importlib.util
from collections import Counter
from pathlib import Path

import pytest

from cabix import netlist, xschem
from cabix.block import note
from cabix.check import check_file

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "blocks" / "rcv2"
PLAN = Path(__file__).parent / "cases" / "rcv2_plan.spice"

spec = importlib.util.spec_from_file_location("rcv2_layout", FOLDER / "layout.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


@pytest.fixture(scope="module")
def cell():
    return layout.build(layout.read_sizes(FOLDER / "sizes.toml"))


def devices(subckt):
    """Each device as model, gate, body, its two diffusion nets in either order, W, L and m."""
    found = Counter()
    for device in subckt.devices.values():
        drain, gate, source, body = device.nets
        sizes = tuple(netlist.number(device.params[key], key) for key in ("w", "l", "m"))
        found[(device.model, gate, body, frozenset((drain, source)), *sizes)] += 1
    return found


def sizes_file(tmp_path, *changes):
    """The committed sizes file with each (old, new) change made."""
    text = (FOLDER / "sizes.toml").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


# BUILD
def test_block_builds_from_its_sizes_file(tmp_path):
    assert layout.main(["--out", str(tmp_path)]) == 0
    assert (tmp_path / "rcv2.gds").is_file()
    assert netlist.subckt((tmp_path / "rcv2.spice").read_text(), "rcv2").ports == layout.PORTS


def test_devices_equal_the_plan(cell):
    plan = netlist.subckt(PLAN.read_text(), "rcv2")
    assert [port.name for port in cell.ports] == plan.ports
    assert devices(netlist.subckt(cell.spice(), "rcv2")) == devices(plan)


def test_committed_schematic_is_what_the_script_writes(cell):
    assert (FOLDER / "rcv2.sch").read_text() == cell.schematic(note("rcv2"))
    assert (FOLDER / "rcv2.sym").read_text() == cell.symbol()


def test_committed_schematic_netlists_as_the_layout(cell, tmp_path):
    text = xschem.netlist(FOLDER / "rcv2.sch", tmp_path)
    differences = netlist.compare(netlist.subckt(cell.spice(), "rcv2"), netlist.subckt(text, "rcv2"))
    assert not differences, "\n".join(differences)


def test_every_marked_row_passes_cabix_check(cell, tmp_path):
    rows = check_file(cell.write(tmp_path))
    assert sorted(row.marker.split(" pattern=")[0] for row in rows) == [
        "cabix DiffPair", "cabix Mirror common_centroid", "cabix Mirror common_centroid"]
    assert all(row.passed for row in rows), "\n".join(row.line() for row in rows)


# SIZES FILE
@pytest.mark.parametrize("old, new, message", [
    ("[rcv2.tail]", "[rcv2.tails]", r"has no \[rcv2\.tail\]"),
    ("[rcv2.stage]\npmos_fingers = 8\n", "[rcv2.stage]\n", r"\[rcv2\.stage\] has no pmos_fingers"),
    ("w = 4.0", 'w = "wide"', r"\[rcv2\.pair\] w = 'wide' is not a length"),
    ("l = 0.57", "l = -0.57", r"\[rcv2\.pair\] l = -0\.57 is not a length"),
    ("fingers = 16", "fingers = 16.5", r"\[rcv2\.tail\] fingers = 16\.5 is not a whole number"),
    ("nmos_fingers = 2", "nmos_fingers = true", r"\[rcv2\.stage\] nmos_fingers = True is not a whole number"),
    ('dev = "nfet_03v3_nvt"', "dev = 3", r"\[rcv2\.pair\] dev = 3 is not a device name"),
    ("fingers = 6", "fingers = 6\nfingers = 7", "is not a sizes file"),
])
def test_missing_or_garbled_sizes_fail_naming_the_entry(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        layout.read_sizes(sizes_file(tmp_path, (old, new)))


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(ValueError, match="is missing"):
        layout.read_sizes(tmp_path / "sizes.toml")


# A 1:15 common centroid takes 2:30 fingers, so one stage finger can't be drawn with 15 tail fingers
@pytest.mark.parametrize("changes, message", [
    ([('dev = "nfet_03v3_nvt"', 'dev = "nokit"')], "'nokit' is not in the sky130 device table"),
    ([("fingers = 6", "fingers = 5")], "pair's 5 fingers a side do not fill whole ABBA groups"),
    ([("fingers = 32", "fingers = 31")], "mirror load's 31:31 fingers are no whole number"),
    ([("nmos_fingers = 2", "nmos_fingers = 1"), ("fingers = 16", "fingers = 15")],
     "stage load and tail's 1:15 fingers are no whole number"),
])
def test_sizes_the_rows_cannot_draw_fail_naming_them(tmp_path, changes, message):
    with pytest.raises(ValueError, match=message):
        layout.build(layout.read_sizes(sizes_file(tmp_path, *changes)))


def test_stage_and_tail_fingers_of_an_uneven_ratio_are_drawn(tmp_path):
    path = sizes_file(tmp_path, ("nmos_fingers = 2", "nmos_fingers = 3"))
    found = {(d.drain, d.m) for d in layout.build(layout.read_sizes(path)).devices if d.gate == "NB"}
    assert found == {("OUT", 3), ("TD2", 16)}


def test_script_exits_with_the_message(tmp_path, capsys):
    path = sizes_file(tmp_path, ("[rcv2.switch]", "[rcv2.switches]"))
    assert layout.main(["--sizes", str(path), "--out", str(tmp_path / "out")]) == 1
    assert "has no [rcv2.switch]" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
