import argparse
import importlib.util
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cabix.cell import Cell  # noqa: E402
from cabix.primitive import GuardRing, Mirror  # noqa: E402
from cabix.primitive.transistors import Transistors  # noqa: E402
from cabix.route import Channel  # noqa: E402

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


def block(name):
    path = ROOT / "blocks" / name / "layout.py"
    spec = importlib.util.spec_from_file_location(f"block_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"sizes file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"sizes file {path} can't be read: {error}") from None
    return data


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
    cell = Cell("receiver")
    for port in PORTS:
        cell.add_port(port)
    channel = Channel(cell)
    for part, row, nets, prefix in parts(sizes, {name: block(name) for name in BLOCKS}):
        channel.add(part, row, nets, prefix)
    for supply in ("VDDRX", "VSS"):
        channel.width(supply, 1000)
    channel.build(ports=PORTS)
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sizes", default=str(ROOT / "blocks" / "receiver" / "sizes.toml"))
    parser.add_argument("--out", default="build/blocks/receiver")
    parser.add_argument("--schematic", action="store_true", help="write the schematic and symbol into blocks/receiver")
    args = parser.parse_args()
    cell = build(read_sizes(args.sizes))
    print(cell.write(args.out))
    if args.schematic:
        folder = ROOT / "blocks" / "receiver"
        (folder / "receiver.sch").write_text(cell.schematic("written by blocks/receiver/layout.py --schematic"))
        (folder / "receiver.sym").write_text(cell.symbol())


if __name__ == "__main__":
    main()
