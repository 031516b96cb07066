import importlib.util
from pathlib import Path

import pytest

from cabix import netlist, xschem
from cabix.block import note
from cabix.check import check_file

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "blocks" / "receiver"

spec = importlib.util.spec_from_file_location("receiver_layout", FOLDER / "layout.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


@pytest.fixture(scope="module")
def cell():
    return layout.build(layout.read_sizes(FOLDER / "sizes.toml"))


def test_ports_are_the_architectures(cell):
    assert [p.name for p in cell.ports] == ["VDDRX", "VSS", "DQ", "VREF", "EN", "IBIAS", "OUT"]


def test_devices_are_the_blocks_and_the_bias(cell):
    names = {d.name for d in cell.devices}
    for name in layout.BLOCKS:
        part = layout.load(name)
        inner = part.build(part.read_sizes(ROOT / "blocks" / name / "sizes.toml"))
        assert {d.name for d in inner.devices} <= {n.removeprefix(f"{name}_") for n in names if n.startswith(name)}
    bias = {(d.name, d.drain, d.gate, d.source, d.m) for d in cell.devices if d.name in ("BIAS_MA", "BIAS_MB", "NB_MA")}
    assert bias == {("BIAS_MA", "IBIAS", "IBIAS", "VDDRX", 2), ("BIAS_MB", "NB", "IBIAS", "VDDRX", 2),
                    ("NB_MA", "NB", "NB", "VSS", 2)}


def test_blocks_meet_on_the_chains_nets(cell):
    gates = {d.name: d.gate for d in cell.devices if hasattr(d, "gate")}
    assert gates["rcv2_M2_MA"] in ("OUTA", "OUTB") and gates["rcv2_M2_MB"] in ("OUTA", "OUTB")
    assert gates["rcv2_M2_MA"] != gates["rcv2_M2_MB"]
    assert {d.gate for d in cell.devices if d.name.startswith("nand_buffer") and hasattr(d, "gate")} >= {"OUT3", "EN"}


def test_committed_schematic_is_the_scripts(cell):
    assert (FOLDER / "receiver.sch").read_text() == cell.schematic(note("receiver"))
    assert (FOLDER / "receiver.sym").read_text() == cell.symbol()


def test_committed_schematic_netlists_as_the_layouts_devices(cell, tmp_path):
    text = xschem.netlist(FOLDER / "receiver.sch", tmp_path)
    differences = netlist.compare(netlist.subckt(cell.spice(), "receiver"), netlist.subckt(text, "receiver"))
    assert not differences, "\n".join(differences)


def test_every_marked_row_passes_cabix_check(cell, tmp_path):
    rows = check_file(cell.write(tmp_path))
    assert len(rows) == 9
    assert all(row.passed for row in rows), "\n".join(row.line() for row in rows)


@pytest.mark.parametrize("old, new", [("units = 1", "units = 0"), ("[receiver.nb]", "[receiver.other]"),
                                      ('dev = "nfet_01v8"', 'dev = "nokit"')])
def test_garbled_bias_sizes_fail(tmp_path, old, new):
    path = tmp_path / "sizes.toml"
    path.write_text((FOLDER / "sizes.toml").read_text().replace(old, new))
    with pytest.raises(ValueError):
        layout.build(layout.read_sizes(path))


def test_missing_sizes_file_fails_and_writes_nothing(tmp_path, capsys):
    assert layout.main(["--sizes", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out")]) == 1
    assert "is missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
