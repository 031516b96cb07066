from dataclasses import dataclass

import pytest

from cabix import gallery, netlist, xschem
from cabix.cell import Cell, Transistor


# STAND-IN RECORDS
# Shaped as ResArray's and MimArray's records, with the mult and MF counts that those primitives never write
@dataclass
class Resistor:
    name: str
    plus: str
    minus: str
    body: str
    l: float
    m: int = 1
    model: str = "res_xhigh_po_1p41"

    # The kit's symbol lists M before P, so xschem writes the net of M first
    def spice(self):
        return (f"X{self.name} {self.minus} {self.plus} {self.body} sky130_fd_pr__{self.model} "
                f"L={self.l:g} mult={self.m} m={self.m}")

    @property
    def symbol(self):
        return f"sky130_fd_pr/{self.model}.sym"

    @property
    def pins(self):
        return {"P": self.plus, "M": self.minus, "B": self.body}

    @property
    def props(self):
        return {"L": f"{self.l:g}", "mult": str(self.m), "model": self.model}


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    w: float
    l: float
    units: int = 1
    model: str = "cap_mim_m3_1"

    def spice(self):
        return (f"X{self.name} {self.top} {self.bottom} sky130_fd_pr__{self.model} "
                f"W={self.w:g} L={self.l:g} MF={self.units} m={self.units}")

    @property
    def symbol(self):
        return f"sky130_fd_pr/{self.model}.sym"

    @property
    def pins(self):
        return {"c0": self.top, "c1": self.bottom}

    @property
    def props(self):
        return {"W": f"{self.w:g}", "L": f"{self.l:g}", "MF": str(self.units), "model": self.model}


def stand_in(name, ports, devices):
    cell = Cell(name)
    for port in ports:
        cell.add_port(port)
    cell.devices = devices
    return cell


def netlisted(cell, folder):
    """The cell's .spice and xschem's netlist of its .sch, both parsed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell.name}.sch").write_text(cell.schematic())
    text = xschem.netlist(folder / f"{cell.name}.sch", folder / "xschem")
    return netlist.subckt(cell.spice(), cell.name), netlist.subckt(text, cell.name)


def assert_same(cell, folder):
    expected, found = netlisted(cell, folder)
    differences = netlist.compare(expected, found)
    assert not differences, f"{cell.name}: the .sch differs from the .spice:\n" + "\n".join(differences)


# GALLERY
@pytest.mark.parametrize("name", list(gallery.GALLERY))
def test_gallery_schematic_netlists_as_its_spice(tmp_path, name):
    cell = gallery.build(name)
    cell.write(tmp_path)
    assert (tmp_path / f"{name}.sch").read_text() == cell.schematic()
    assert_same(cell, tmp_path)


# KIT RESISTOR AND MIM CAPACITOR
def test_resistor_symbol_netlists_as_its_spice(tmp_path):
    cell = stand_in("res_stand_in", ["A", "Z", "SUB"], [
        Resistor("R1", "A", "mid", "SUB", 8.3),
        Resistor("R2", "mid", "Z", "SUB", 8.3),
        Resistor("R3", "A", "Z", "SUB", 4.15, m=2),
    ])
    assert_same(cell, tmp_path)


def test_mim_symbol_netlists_as_its_spice(tmp_path):
    cell = stand_in("mim_stand_in", ["TOP", "BOT"], [
        Capacitor("C1", "TOP", "BOT", 10, 10, units=16),
        Capacitor("C2", "TOP", "BOT", 5.5, 7.25),
    ])
    assert_same(cell, tmp_path)


def test_resistor_listed_plus_first_is_caught(tmp_path):
    class PlusFirst(Resistor):
        def spice(self):
            return f"X{self.name} {self.plus} {self.minus} {self.body} sky130_fd_pr__{self.model} L={self.l:g} m=1"

    cell = stand_in("res_plus_first", ["A", "Z", "SUB"], [PlusFirst("R1", "A", "Z", "SUB", 8.3)])
    expected, found = netlisted(cell, tmp_path)
    assert netlist.compare(expected, found) == ["device XR1: nets Z A SUB, expected A Z SUB"]


def test_size_that_differs_from_the_spice_is_caught(tmp_path):
    class Longer(Transistor):
        @property
        def props(self):
            return {**super().props, "L": f"{self.l + 0.01:g}"}

    cell = stand_in("mos_longer", ["D", "G", "S", "B"],
                    [Longer("M1", "sky130_fd_pr__nfet_01v8", "D", "G", "S", "B", 1.0, 0.15, 2)])
    expected, found = netlisted(cell, tmp_path)
    assert netlist.compare(expected, found) == ["device XM1: L=0.16, expected 0.15"]


# WRITER FAULTS
def test_missing_symbol_file_names_it():
    cell = stand_in("no_symbol", ["A", "B"], [Resistor("R1", "A", "B", "B", 1.0, model="nokit")])
    with pytest.raises(FileNotFoundError, match="sky130_fd_pr/nokit.sym not found"):
        cell.schematic()


def test_pin_the_symbol_lacks_names_it():
    class Named(Capacitor):
        @property
        def pins(self):
            return {"c0": self.top, "c2": self.bottom}

    cell = stand_in("bad_pin", ["A", "B"], [Named("C1", "A", "B", 2, 2)])
    with pytest.raises(ValueError, match="device C1 names pin c2 that .*cap_mim_m3_1.sym lacks"):
        cell.schematic()


def test_symbol_pin_left_open_names_it():
    class Open(Resistor):
        @property
        def pins(self):
            return {"P": self.plus, "M": self.minus}

    cell = stand_in("open_pin", ["A", "B"], [Open("R1", "A", "B", "B", 1.0)])
    with pytest.raises(ValueError, match="device R1 leaves pin B of .* unconnected"):
        cell.schematic()


def test_instance_name_used_twice_is_refused():
    cell = stand_in("twice", ["A", "B"], [Capacitor("C1", "A", "B", 2, 2), Capacitor("c1", "A", "B", 2, 2)])
    with pytest.raises(ValueError, match="instance name c1 is used twice"):
        cell.schematic()


def test_name_among_the_props_is_refused():
    class Renamed(Capacitor):
        @property
        def props(self):
            return {**super().props, "name": "C9"}

    cell = stand_in("renamed", ["A", "B"], [Renamed("C1", "A", "B", 2, 2)])
    with pytest.raises(ValueError, match="device C1 carries a name among its props"):
        cell.schematic()


def test_quoted_values_keep_their_spaces():
    class Spaced(Capacitor):
        @property
        def props(self):
            return {**super().props, "note": 'a {b} "c"'}

    text = stand_in("spaced", ["A", "B"], [Spaced("C1", "A", "B", 2, 2)]).schematic()
    assert 'note="a \\{b\\} \\"c\\""' in text


# XSCHEM RUNS THAT FAIL
def test_netlist_xschem_did_not_write_fails(tmp_path, monkeypatch):
    cell = stand_in("no_netlist", ["TOP", "BOT"], [Capacitor("C1", "TOP", "BOT", 2, 2)])
    monkeypatch.setattr(xschem, "SETTINGS", xschem.SETTINGS + "; exit 0")
    with pytest.raises(RuntimeError, match="xschem wrote no netlist for no_netlist.sch"):
        netlisted(cell, tmp_path)


def test_symbol_xschem_cannot_find_fails(tmp_path):
    text = stand_in("found", ["A", "B"], [Capacitor("C1", "A", "B", 2, 2)]).schematic()
    (tmp_path / "lost.sch").write_text(text.replace("cap_mim_m3_1.sym", "nokit.sym"))
    with pytest.raises(RuntimeError, match="xschem found no symbol for lost.sch"):
        xschem.netlist(tmp_path / "lost.sch", tmp_path / "xschem")


def test_schematic_that_is_not_there_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no schematic"):
        xschem.netlist(tmp_path / "absent.sch", tmp_path)
