import sys
from math import gcd
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cabix.primitive import DiffPair, GuardRing, Mirror  # noqa: E402
from cabix.primitive.mirror import mirror_pattern  # noqa: E402
from cabix.primitive.transistors import Transistors  # noqa: E402
from cabix import block  # noqa: E402
from cabix.route import lengthen  # noqa: E402

HERE = Path(__file__).resolve().parent
NAME = "rcv2"
PORTS = ["VDDRX", "VSS", "INA", "INB", "EN", "ENB", "NB", "OUT"]

# Keys that each sizes table must hold, fingers counted per side
DEVICE_KEYS = ("dev", "w", "l", "fingers")
TABLES = {
    "pair": DEVICE_KEYS,
    "mirror": DEVICE_KEYS,
    "tail": DEVICE_KEYS,
    "switch": DEVICE_KEYS,
    "stage": ("pmos_fingers", "nmos_fingers"),
}


# SIZES
def read_sizes(path):
    """The sizes tables of RCV-2 from a sizes file; a missing or garbled entry fails naming it."""
    data = block.load(path)
    stage = data.get(NAME)
    sizes = {}
    for table, keys in TABLES.items():
        entry = stage.get(table) if isinstance(stage, dict) else None
        if not isinstance(entry, dict):
            raise ValueError(f"{path} has no [{NAME}.{table}]")
        sizes[table] = {key: block.value(path, f"{NAME}.{table}", entry, key) for key in keys}
    return sizes


def mirror_units(ratio, what):
    """Reduced ratio and the count of pattern copies that give the fingers of both sides."""
    common = gcd(*ratio)
    reduced = (ratio[0] // common, ratio[1] // common)
    unit = mirror_pattern(reduced, "common_centroid")
    units = ratio[0] // unit.count("A")
    if units * unit.count("A") != ratio[0] or units * unit.count("B") != ratio[1]:
        raise ValueError(f"{NAME}: the {what}'s {ratio[0]}:{ratio[1]} fingers are no whole number of "
                         f"copies of the common-centroid pattern {unit}")
    return reduced, units


# ROWS
def parts(sizes):
    pair, mirror, tail, switch, stage = (sizes[table] for table in TABLES)

    # INPUT PAIR
    if pair["fingers"] % 2:
        raise ValueError(f"{NAME}: the pair's {pair['fingers']} fingers a side do not fill whole ABBA "
                         "groups, which its common centroid needs")
    input_pair = GuardRing(DiffPair(pair["dev"], pair["w"], pair["l"], 2 * pair["fingers"],
                                    "ABBA" * (pair["fingers"] // 2), dummies=1, taps=False), "ptap")

    # MIRROR LOAD
    ratio, units = mirror_units((mirror["fingers"], mirror["fingers"]), "mirror load")
    load = GuardRing(Mirror(mirror["dev"], mirror["w"], mirror["l"], ratio, units=units), "nwell")

    # TAIL AND STAGE LOAD
    # One common-gate row, A the output stage's NMOS load and B the tail
    ratio, units = mirror_units((stage["nmos_fingers"], tail["fingers"]), "stage load and tail")
    sources = GuardRing(Mirror(tail["dev"], tail["w"], tail["l"], ratio, units=units, diode=False), "ptap")

    # STEERING SWITCHES
    count = switch["fingers"]
    switches = Transistors(switch["dev"], switch["w"], switch["l"], "C" * count + "D" * count, source="TD2",
                           drains={"C": "S2", "D": "VDDRX"}, gates={"C": "EN", "D": "ENB"}, body="VSS")
    lengthen(switches)

    # OUTPUT STAGE PMOS
    # Drawn as the mirror load's device so that its current density tracks the load's.
    # Its body is a port of its own. A source on the row's body net would rise to the
    # body track like a dummy's, and at L 0.15 um that met1 touches the next gate's stub.
    output = Transistors(mirror["dev"], mirror["w"], mirror["l"], "A" * stage["pmos_fingers"], source="VDDRX",
                         drains={"A": "OUT"}, gates={"A": "OUT2"}, body="BODY")
    output_nets = {port.name: port.name for port in output.ports}
    output_nets["BODY"] = "VDDRX"

    return [
        (load, "above", {"IN": "X2", "OUT": "OUT2", "S": "VDDRX", "B": "VDDRX"}, "M3_"),
        (sources, "below", {"IN": "OUT", "OUT": "TD2", "G": "NB", "S": "VSS", "B": "VSS"}, "TAIL2_"),
        (input_pair, "below", {"DA": "X2", "DB": "OUT2", "GA": "INA", "GB": "INB", "S": "S2", "B": "VSS"}, "M2_"),
        (switches, "below", {port.name: port.name for port in switches.ports}, "MS_"),
        (output, "below", output_nets, "M4_"),
    ]


# BLOCK
def build(sizes):
    return block.route(NAME, PORTS, parts(sizes), supplies=("VDDRX", "VSS"))


def main(argv=None):
    return block.main(argv, NAME, HERE, read_sizes, build)


if __name__ == "__main__":
    sys.exit(main())
