from cabix import netlist, xschem
from cabix.primitive import Mirror

SCHEMATIC = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mirror.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=bias}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=tail}
"""


def block(tmp_path):
    cell = Mirror("nfet_01v8", 1.0, 0.5, (1, 2), name="mirror")
    cell.write(tmp_path)
    (tmp_path / "top.sch").write_text(SCHEMATIC)
    return cell, xschem.netlist(tmp_path / "top.sch", tmp_path / "xschem", lvs=False)


def test_xschem_netlists_the_symbol_in_port_order(tmp_path):
    _, text = block(tmp_path)
    assert "x1 bias net1 tail net2 mirror" in text
    assert ".subckt mirror IN OUT S B" in text


def test_block_descends_into_the_primitive_schematic(tmp_path):
    cell, text = block(tmp_path)
    expected = netlist.subckt(cell.spice(), "mirror")
    found = netlist.subckt(text, "mirror")
    assert [d.name for d in found.devices.values()] == ["XMA", "XMB"]
    differences = netlist.compare(expected, found)
    assert not differences, "mirror.sch in the block's netlist:\n" + "\n".join(differences)
