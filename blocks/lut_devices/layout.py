import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from cabix.cell import Cell  # noqa: E402
from cabix.pdk.sky130 import nm  # noqa: E402
from cabix.primitive import DiffPair, GuardRing  # noqa: E402

# DEVICES
# One finger a side of each device that the sizers size, at the finger widths of their tables
PAIRS = (
    ("RCV1", "pfet_01v8_lvt", 4.0, 1.0, "nwell"),
    ("RCV2", "nfet_03v3_nvt", 4.0, 0.57, "ptap"),
    ("LOAD", "pfet_01v8_lvt", 2.0, 0.5, "nwell"),
    ("PASS", "nfet_03v3_nvt", 100.0, 0.5, "ptap"),
)
SPACE = 3.0


def build():
    cell = Cell("lut_devices")
    parts = []
    for prefix, dev, w, l, ring in PAIRS:
        pair = GuardRing(DiffPair(dev, w, l, 2, "AB", taps=False), ring)
        nets = {port.name: f"{prefix}_{port.name}" for port in pair.ports}
        if ring == "ptap":
            nets["B"] = "VSS"
        parts.append((prefix, pair, nets))
        for net in nets.values():
            if net not in [p.name for p in cell.ports]:
                cell.add_port(net)

    # PLACEMENT
    x = 0
    for prefix, pair, nets in parts:
        box = pair.bbox()
        cell.merge(pair, x - box.left, -box.bottom, nets=nets, prefix=f"{prefix}_")
        x += box.width() + nm(SPACE)
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/blocks/lut_devices")
    args = parser.parse_args()
    print(build().write(args.out))


if __name__ == "__main__":
    main()
