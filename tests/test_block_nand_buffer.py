import importlib.util
from collections import Counter
from pathlib import Path

import pytest

from cabix import netlist, xschem
from cabix.block import note
from cabix.check import CheckError, check_file

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "blocks" / "nand_buffer"
PLAN = Path(__file__).parent / "cases" / "rcv2_plan.spice"

spec = importlib.util.spec_from_file_location("nand_buffer_layout", FOLDER / "layout.py")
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


def sizes_file(tmp_path, old, new):
    text = (FOLDER / "sizes.toml").read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new))
    return path


# BUILD
def test_block_builds_from_its_sizes_file(tmp_path):
    assert layout.main(["--out", str(tmp_path)]) == 0
    assert (tmp_path / "nand_buffer.gds").is_file()
    assert netlist.subckt((tmp_path / "nand_buffer.spice").read_text(), "nand_buffer").ports == layout.PORTS


def test_sizes_file_says_its_sizes_are_chosen_by_hand():
    first = (FOLDER / "sizes.toml").read_text().splitlines()[0]
    assert first.startswith("# Sizes chosen by hand")


def test_devices_equal_the_plan(cell):
    plan = netlist.subckt(PLAN.read_text(), "nand_buffer")
    assert [port.name for port in cell.ports] == plan.ports
    assert devices(netlist.subckt(cell.spice(), "nand_buffer")) == devices(plan)


def test_committed_schematic_is_what_the_script_writes(cell):
    assert (FOLDER / "nand_buffer.sch").read_text() == cell.schematic(note("nand_buffer"))
    assert (FOLDER / "nand_buffer.sym").read_text() == cell.symbol()


def test_committed_schematic_netlists_as_the_layout(cell, tmp_path):
    text = xschem.netlist(FOLDER / "nand_buffer.sch", tmp_path)
    differences = netlist.compare(netlist.subckt(cell.spice(), "nand_buffer"),
                                  netlist.subckt(text, "nand_buffer"))
    assert not differences, "\n".join(differences)


def test_cabix_check_finds_no_marked_row(cell, tmp_path):
    with pytest.raises(CheckError, match="no cabix marker"):
        check_file(cell.write(tmp_path))


# SIZES FILE
@pytest.mark.parametrize("old, new, message", [
    ("[nand_buffer.inverter_pmos]", "[nand_buffer.inverter]", r"has no \[nand_buffer\.inverter_pmos\]"),
    ('[nand_buffer.nmos]\ndev = "nfet_01v8_lvt"\n', "[nand_buffer.nmos]\n", r"\[nand_buffer\.nmos\] has no dev"),
    ("w = 2.0", 'w = "2u"', r"\[nand_buffer\.inverter_pmos\] w = '2u' is not a length"),
    ("w = 2.0", "w = 0", r"\[nand_buffer\.inverter_pmos\] w = 0 is not a length"),
    ('dev = "pfet_01v8_lvt"', "dev = false", r"\[nand_buffer\.pmos\] dev = False is not a device name"),
    ("l = 0.35", "l = 0.35\nl = 0.5", "is not a sizes file"),
])
def test_missing_or_garbled_sizes_fail_naming_the_entry(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        layout.read_sizes(sizes_file(tmp_path, old, new))


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(ValueError, match="is missing"):
        layout.read_sizes(tmp_path / "sizes.toml")


def test_device_name_the_kit_lacks_fails_naming_it(tmp_path):
    path = sizes_file(tmp_path, 'dev = "nfet_01v8_lvt"', 'dev = "nokit"')
    with pytest.raises(ValueError, match="'nokit' is not in the sky130 device table"):
        layout.build(layout.read_sizes(path))


def test_script_exits_with_the_message(tmp_path, capsys):
    path = sizes_file(tmp_path, "l = 0.35", 'l = "short"')
    assert layout.main(["--sizes", str(path), "--out", str(tmp_path / "out")]) == 1
    assert "[nand_buffer.pmos] l = 'short' is not a length in um" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
