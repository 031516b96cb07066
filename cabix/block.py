import argparse
import sys
import tomllib
from pathlib import Path

from cabix.cell import Cell
from cabix.route import Channel

SUPPLY_WIDTH = 1000


def note(name):
    return f"Written by blocks/{name}/layout.py --schematic from its sizes file. Edit the script, not this schematic."


# SIZES
def load(path):
    """A block's sizes file as a dict; a missing or garbled file fails naming it."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"sizes file {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path} is not a sizes file: {error}") from None


def value(path, table, entry, key):
    """One size of a table: dev a device name, w and l lengths in um, any other key a finger count."""
    if key not in entry:
        raise ValueError(f"{path}: [{table}] has no {key}")
    found = entry[key]
    if key == "dev":
        if not isinstance(found, str) or not found:
            raise ValueError(f"{path}: [{table}] dev = {found!r} is not a device name")
        return found
    if key in ("w", "l"):
        if isinstance(found, bool) or not isinstance(found, (int, float)) or not found > 0:
            raise ValueError(f"{path}: [{table}] {key} = {found!r} is not a length in um")
        return float(found)
    if isinstance(found, bool) or not isinstance(found, int) or found < 1:
        raise ValueError(f"{path}: [{table}] {key} = {found!r} is not a whole number of fingers")
    return found


# LAYOUT
def route(name, ports, parts, supplies=("VDDRX", "VSS")):
    """A block of rows joined in one channel; parts are (cell, row, nets, prefix) and supplies get wide lines."""
    cell = Cell(name)
    for port in ports:
        cell.add_port(port)
    channel = Channel(cell)
    for part, row, nets, prefix in parts:
        channel.add(part, row, nets, prefix)
    for supply in supplies:
        channel.width(supply, SUPPLY_WIDTH)
    channel.build(ports=ports)
    return cell


def main(argv, name, folder, read_sizes, build):
    """The command line of a block's layout script; a garbled sizes file exits 1 and writes nothing."""
    folder = Path(folder)
    parser = argparse.ArgumentParser(prog=f"blocks/{name}/layout.py", description=f"Draw {name} from its sizes file.")
    parser.add_argument("--sizes", default=str(folder / "sizes.toml"), help=f"default blocks/{name}/sizes.toml")
    parser.add_argument("--out", default=f"build/blocks/{name}")
    parser.add_argument("--schematic", action="store_true",
                        help=f"also write the committed schematic and symbol into blocks/{name}")
    args = parser.parse_args(argv)
    try:
        cell = build(read_sizes(args.sizes))
        path = cell.write(args.out)
    except ValueError as error:
        print(f"{name} layout: {error}", file=sys.stderr)
        return 1
    print(path)
    if args.schematic:
        (folder / f"{name}.sch").write_text(cell.schematic(note(name)))
        (folder / f"{name}.sym").write_text(cell.symbol())
    return 0
