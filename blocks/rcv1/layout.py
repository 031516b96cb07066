import sys
import tomllib
from contextlib import contextmanager
from math import gcd
from numbers import Real
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cabix import block  # noqa: E402
from cabix.primitive import DiffPair, GuardRing, Mirror, ResArray  # noqa: E402
from cabix.primitive.mimarray import MimArray, MimTracks  # noqa: E402
from cabix.primitive.transistors import Transistors  # noqa: E402

FOLDER = Path(__file__).resolve().parent
PORTS = ["VDDRX", "VSS", "DQ", "VREF", "EN", "ENB", "NB", "OUTA", "OUTB"]

# SIZES
# Keys the layout reads from each section of the sizer's file, with their kinds
TEXT, LENGTH, COUNT = "text", "length", "count"
SCHEMA = {
    "rcv1.pair": {"dev": TEXT, "w": LENGTH, "l": LENGTH, "fingers": COUNT, "well": TEXT},
    "rcv1.load": {"dev": TEXT, "w": LENGTH, "length": LENGTH, "segments": COUNT},
    "rcv1.tail": {"mode": TEXT, "dev": TEXT, "w": LENGTH, "l": LENGTH, "fingers": COUNT, "replica_fingers": COUNT},
    "rcv1.switch": {"dev": TEXT, "w": LENGTH, "l": LENGTH, "fingers": COUNT},
    "rcv1.replica": {"fingers": COUNT, "segments": COUNT, "track_segments": COUNT, "set_segments": COUNT,
                     "set_tap": COUNT},
    "rcv1.ota": {"pair_dev": TEXT, "pair_w": LENGTH, "pair_l": LENGTH, "pair_fingers": COUNT,
                 "load_dev": TEXT, "load_w": LENGTH, "load_l": LENGTH, "load_fingers": COUNT,
                 "tail_dev": TEXT, "tail_w": LENGTH, "tail_l": LENGTH, "tail_fingers": COUNT},
    "rcv1.compensation": {"mim_units": COUNT, "mim_side": LENGTH, "zero_segments": COUNT},
}


def read_sizes(path):
    """The sections of a sizes file that the layout reads, keyed as in SCHEMA; other keys are ignored."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no sizes file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not TOML ({error})") from None

    sizes = {}
    for name, keys in SCHEMA.items():
        table = data
        for part in name.split("."):
            table = table.get(part) if isinstance(table, dict) else None
        if not isinstance(table, dict):
            raise ValueError(f"{path}: no section [{name}]")
        sizes[name] = {}
        for key, kind in keys.items():
            if key not in table:
                raise ValueError(f"{path}: [{name}] has no {key}")
            sizes[name][key] = _value(path, name, key, kind, table[key])

    # DESIGN CHOICES
    if sizes["rcv1.tail"]["mode"] != "tracking":
        raise ValueError(f"{path}: [rcv1.tail] mode = {sizes['rcv1.tail']['mode']!r}; this layout draws "
                         "the tracking tail")
    if sizes["rcv1.pair"]["well"] != "vdd":
        raise ValueError(f"{path}: [rcv1.pair] well = {sizes['rcv1.pair']['well']!r}; this layout ties the "
                         "pair's n-well to VDDRX (\"vdd\")")
    for name, key in (("rcv1.pair", "fingers"), ("rcv1.ota", "pair_fingers")):
        if sizes[name][key] % 2:
            raise ValueError(f"{path}: [{name}] {key} = {sizes[name][key]} is odd; "
                             "the ABBA pattern takes an even count a side")
    replica = sizes["rcv1.replica"]
    if not replica["set_tap"] < replica["set_segments"]:
        raise ValueError(f"{path}: [rcv1.replica] set_tap = {replica['set_tap']} must lie inside the "
                         f"{replica['set_segments']} segments of the VSET string")
    return sizes


def _value(path, section, key, kind, value):
    if kind == TEXT and isinstance(value, str) and value:
        return value
    if kind == LENGTH and isinstance(value, Real) and not isinstance(value, bool) and value > 0:
        return float(value)
    if kind == COUNT and isinstance(value, int) and not isinstance(value, bool) and value > 0:
        return value
    wanted = {TEXT: "a name", LENGTH: "a length in um above zero", COUNT: "a whole number of one or more"}[kind]
    raise ValueError(f"{path}: [{section}] {key} = {value!r} is not {wanted}")


@contextmanager
def section(name):
    """Name the sizes section in a primitive's complaint."""
    try:
        yield
    except ValueError as error:
        raise ValueError(f"[{name}] {error}") from None


# ROWS
def mirror(dev, w, l, a, b, diode):
    """A common-centroid mirror ringed in n-well, drawn with exactly a input and b output fingers."""
    common = gcd(a, b)
    ratio = (a // common, b // common)
    units = common // 2 if ratio[0] % 2 and ratio[1] % 2 else common
    if units < 1:
        raise ValueError(f"{a}:{b} fingers have no common-centroid pattern; both counts are odd")
    row = Mirror(dev, w, l, ratio, "common_centroid", dummies=1, taps=False, units=units, diode=diode)
    return GuardRing(row, "nwell")


def resistor_names(prefix, segments):
    if segments == 1:
        return [prefix]
    return [f"{prefix}{index}" for index in range(1, segments + 1)]


def parts(sizes):
    """Each row as (cell, channel row, nets, prefix), from the sizes alone."""
    pair, load, tail, switch = (sizes[f"rcv1.{name}"] for name in ("pair", "load", "tail", "switch"))
    replica, ota, compensation = sizes["rcv1.replica"], sizes["rcv1.ota"], sizes["rcv1.compensation"]
    rows = []

    # INPUT PAIR
    # Row taps carry the body to its track whether or not the ring is drawn
    fingers = pair["fingers"]
    with section("rcv1.pair"):
        row = DiffPair(
            pair["dev"], pair["w"], pair["l"], 2 * fingers,
            pattern="ABBA" * (fingers // 2),
            dummies=2,
            taps=True,
        )
        row = GuardRing(row, "nwell")
    rows.append((row, "below", {"DA": "OUTA", "DB": "OUTB", "GA": "DQ", "GB": "VREF", "S": "S1", "B": "VDDRX"},
                 "M1_"))

    # REPLICA PAIR DEVICE
    with section("rcv1.replica"):
        row = Transistors(pair["dev"], pair["w"], pair["l"], "A" * replica["fingers"], source="VSR",
                          drains={"A": "VDR"}, gates={"A": "VREF"}, body="VDDRX")
    rows.append((row, "below", None, "MRP_"))

    # LOADS AND BIAS STRINGS
    # Both loads stand one strip from the replica string on either side of it
    segments = load["segments"]
    load_a = ["OUTA"] + [None] * (segments - 1) + ["VSS"]
    load_b = ["OUTB"] + [None] * (segments - 1) + ["VSS"]
    replica_string = ["VDR"] + [None] * (replica["segments"] - 1) + ["VSS"]
    track_string = ["VSR"] + [None] * (replica["track_segments"] - 1) + ["VSS"]
    above_tap = replica["set_segments"] - replica["set_tap"]
    set_string = ["VDDRX"] + [None] * (above_tap - 1) + ["VSET"] + [None] * (replica["set_tap"] - 1) + ["VSS"]
    zero_string = ["ZC"] + [None] * (compensation["zero_segments"] - 1) + ["VDR"]
    chains = [zero_string, track_string, load_a, replica_string, load_b, set_string]
    names = (resistor_names("ZERO", compensation["zero_segments"]) + resistor_names("TRACK", replica["track_segments"])
             + resistor_names("LA", segments) + resistor_names("REP", replica["segments"])
             + resistor_names("LB", segments) + resistor_names("SET", replica["set_segments"]))
    with section("rcv1.load"):
        row = ResArray(load["dev"], load["w"], load["length"], len(names), dummies=True, taps=False,
                       chains=chains)
        row = GuardRing(row, "ptap")
    for device, name in zip(row.devices, names):
        device.name = name
    rows.append((row, "above", {port.name: port.name for port in row.ports} | {"B": "VSS"}, "R_"))

    # TAIL
    with section("rcv1.tail"):
        row = mirror(tail["dev"], tail["w"], tail["l"], tail["replica_fingers"], tail["fingers"], diode=False)
    rows.append((row, "above", {"IN": "VSR", "OUT": "TD1", "G": "PBIAS", "S": "VDDRX", "B": "VDDRX"}, "MT_"))

    # STEERING SWITCHES
    count = switch["fingers"]
    with section("rcv1.switch"):
        row = Transistors(switch["dev"], switch["w"], switch["l"], "A" * count + "B" * count, source="TD1",
                          drains={"A": "S1", "B": "VSS"}, gates={"A": "ENB", "B": "EN"}, body="VDDRX")
    rows.append((row, "above", None, "MS_"))

    # OTA
    with section("rcv1.ota"):
        count = ota["pair_fingers"]
        row = DiffPair(ota["pair_dev"], ota["pair_w"], ota["pair_l"], 2 * count, pattern="ABBA" * (count // 2),
                       dummies=1, taps=False)
        rows.append((GuardRing(row, "ptap"), "above",
                     {"DA": "OTAX", "DB": "PBIAS", "GA": "VDR", "GB": "VSET", "S": "OTAT", "B": "VSS"}, "MO_"))

        count = ota["load_fingers"]
        row = mirror(ota["load_dev"], ota["load_w"], ota["load_l"], count, count, diode=True)
        rows.append((row, "above", {"IN": "OTAX", "OUT": "PBIAS", "S": "VDDRX", "B": "VDDRX"}, "MOL_"))

        row = Transistors(ota["tail_dev"], ota["tail_w"], ota["tail_l"], "A" * ota["tail_fingers"], source="VSS",
                          drains={"A": "OTAT"}, gates={"A": "NB"}, body="VSS")
        rows.append((row, "above", None, "MOT_"))

    # MILLER NETWORK
    # The bias loop's OTA drives a gate load of about 1 pF; the MIM from PBIAS through the zero's
    # segment to VDR splits its poles. Its tracks lie along its lower edge, so it sits above the channel.
    with section("rcv1.compensation"):
        side = compensation["mim_side"]
        row = MimTracks(MimArray("cap_mim_m3_1", compensation["mim_units"], unit=(side, side)), name="miller")
    rows.append((row, "above", {"TOP": "PBIAS", "BOT": "ZC"}, "CM_"))
    return rows


# BLOCK
def build(sizes):
    return block.route("rcv1", PORTS, parts(sizes))


def main(argv=None):
    return block.main(argv, "rcv1", FOLDER, read_sizes, build)


if __name__ == "__main__":
    sys.exit(main())
