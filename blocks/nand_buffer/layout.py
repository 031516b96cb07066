import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cabix.primitive.transistors import Transistors  # noqa: E402
from cabix import block  # noqa: E402
from cabix.route import lengthen  # noqa: E402

HERE = Path(__file__).resolve().parent
NAME = "nand_buffer"
PORTS = ["VDDRX", "VSS", "IN", "EN", "ENB", "OUT"]
TABLES = ("pmos", "inverter_pmos", "nmos")
KEYS = ("dev", "w", "l")


# SIZES
def read_sizes(path):
    """The sizes tables of the NAND buffer from a sizes file; a missing or garbled entry fails naming it."""
    data = block.load(path)
    stage = data.get(NAME)
    sizes = {}
    for table in TABLES:
        entry = stage.get(table) if isinstance(stage, dict) else None
        if not isinstance(entry, dict):
            raise ValueError(f"{path} has no [{NAME}.{table}]")
        sizes[table] = {key: block.value(path, f"{NAME}.{table}", entry, key) for key in KEYS}
    return sizes


# ROWS
def row(size, letters, source, drains, gates, body):
    """One Transistors row whose body is its own port, joined to the body's net in the channel.

    A row whose source or drain is on its body net takes that diffusion up to
    the body track, like a dummy's, and at L 0.15 um that met1 touches the
    next gate's stub. A body port of its own sends the diffusion down instead.
    """
    cell = Transistors(size["dev"], size["w"], size["l"], letters, source=source, drains=drains, gates=gates,
                       body="BODY")
    lengthen(cell)
    nets = {port.name: port.name for port in cell.ports}
    nets["BODY"] = body
    return cell, nets


def parts(sizes):
    pmos, inverter_pmos, nmos = (sizes[table] for table in TABLES)

    # PULL-UPS
    # The NAND's two parallel devices and the EN inverter's PMOS
    pull_up, pull_up_nets = row(pmos, "ABE", "VDDRX", {"A": "Y", "B": "Y", "E": "ENB"},
                                {"A": "IN", "B": "EN", "E": "EN"}, "VDDRX")
    inverter, inverter_nets = row(inverter_pmos, "A", "VDDRX", {"A": "OUT"}, {"A": "Y"}, "VDDRX")

    # NAND SERIES PAIR
    # The shared node NX is the row's source, so the pair's lower device has its drain on VSS
    series, series_nets = row(nmos, "CD", "NX", {"C": "Y", "D": "VSS"}, {"C": "IN", "D": "EN"}, "VSS")

    # PULL-DOWNS
    pull_down, pull_down_nets = row(nmos, "IE", "VSS", {"I": "OUT", "E": "ENB"}, {"I": "Y", "E": "EN"}, "VSS")

    return [
        (pull_up, "above", pull_up_nets, "PULLUP_"),
        (inverter, "above", inverter_nets, "INVERTER_"),
        (series, "below", series_nets, "SERIES_"),
        (pull_down, "below", pull_down_nets, "PULLDOWN_"),
    ]


# BLOCK
def build(sizes):
    return block.route(NAME, PORTS, parts(sizes), supplies=())


def main(argv=None):
    return block.main(argv, NAME, HERE, read_sizes, build)


if __name__ == "__main__":
    sys.exit(main())
