import os
import shutil
import subprocess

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


def test_xschem_netlists_the_symbol_in_port_order(tmp_path):
    assert shutil.which("xschem"), "xschem is not on PATH"
    Mirror("nfet_01v8", 1.0, 0.5, (1, 2), name="mirror").write(tmp_path)
    (tmp_path / "top.sch").write_text(SCHEMATIC)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "-o", str(tmp_path), "-N", "top.spice",
         "--tcl", "set undo_type memory", str(tmp_path / "top.sch")],
        check=True, cwd=tmp_path, env={**os.environ, "HOME": str(home)},
        timeout=120, capture_output=True,
    )
    netlist = (tmp_path / "top.spice").read_text()
    assert "x1 bias net1 tail net2 mirror" in netlist
    assert ".subckt mirror IN OUT S B" in netlist
