import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cabix import block  # noqa: E402
from cabix.primitive import GuardRing, Mirror  # noqa: E402
from cabix.primitive.transistors import Transistors  # noqa: E402

PORTS = ["VDDRX", "VSS", "DQ", "VREF", "EN", "IBIAS", "OUT"]
BLOCKS = ("rcv1", "rcv2", "nand_buffer")

# Each block's ports on the receiver's nets; the blocks' inner nets keep their own names
JOINS = {
    "rcv1": {"VDDRX": "VDDRX", "VSS": "VSS", "DQ": "DQ", "VREF": "VREF", "EN": "EN", "ENB": "ENB", "NB": "NB",
             "OUTA": "OUTA", "OUTB": "OUTB"},
    "rcv2": {"VDDRX": "VDDRX", "VSS": "VSS", "INA": "OUTA", "INB": "OUTB", "EN": "EN", "ENB": "ENB", "NB": "NB",
             "OUT": "OUT3"},
    "nand_buffer": {"VDDRX": "VDDRX", "VSS": "VSS", "IN": "OUT3", "EN": "EN", "ENB": "ENB", "OUT": "OUT"},
}


def load(name):
    path = ROOT / "blocks" / name / "layout.py"
    spec = importlib.util.spec_from_file_location(f"block_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_sizes(path):
    return block.load(path)


def bias(sizes):
    """IBIAS diode and its mirror into the NB diode, which biases the OTA, RCV-2's tail and its output stage."""
    try:
        pmos = sizes["receiver"]["bias"]
        nmos = sizes["receiver"]["nb"]
        mirror = Mirror(pmos["dev"], float(pmos["w"]), float(pmos["l"]), (1, 1), units=int(pmos["units"]),
                        name="bias_mirror")
        diode = Transistors(nmos["dev"], float(nmos["w"]), float(nmos["l"]), "A" * int(nmos["fingers"]),
                            source="VSS", drains={"A": "NB"}, gates={"A": "NB"}, body="VSS", name="bias_nb")
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"receiver sizes: {error!r} in [receiver.bias] or [receiver.nb]") from None
    return [
        (GuardRing(mirror, "nwell"), "above", {"IN": "IBIAS", "OUT": "NB", "S": "VDDRX", "B": "VDDRX"}, "BIAS_"),
        (diode, "above", None, "NB_"),
    ]


def parts(sizes, blocks):
    found = bias(sizes)
    for name in BLOCKS:
        for cell, row, nets, prefix in blocks[name].parts(blocks[name].read_sizes(ROOT / "blocks" / name / "sizes.toml")):
            joined = {port: JOINS[name].get(net, net) for port, net in (nets or {p.name: p.name for p in cell.ports}).items()}
            found.append((cell, row, joined, f"{name}_{prefix}"))
    return found


def build(sizes):
    return block.route("receiver", PORTS, parts(sizes, {name: load(name) for name in BLOCKS}))


def main(argv=None):
    return block.main(argv, "receiver", ROOT / "blocks" / "receiver", read_sizes, build)


if __name__ == "__main__":
    sys.exit(main())
