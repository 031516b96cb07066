import math
import re
from functools import lru_cache

from cabix.pdk import sky130

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# Device grid and label stubs, in xschem units
COLUMNS = 6
PITCH_X = 320
PITCH_Y = 240
STUB = 20
PORT_X = -400
PORT_PITCH = 40

PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*?)\}", re.MULTILINE | re.DOTALL)
ATTRIBUTE = re.compile(r'(\w+)=("(?:[^"\\]|\\.)*"|\S*)', re.DOTALL)
PLAIN = re.compile(r'[^\s"\\{}]+')


# KIT SYMBOLS
def symbol_path(symbol):
    return sky130.kit_root() / "libs.tech" / "xschem" / symbol


@lru_cache(maxsize=None)
def symbol_pins(symbol):
    """Pin name -> connection point of a kit symbol, in the order of its pin boxes."""
    path = symbol_path(symbol)
    if not path.is_file():
        raise FileNotFoundError(f"xschem symbol {symbol} not found at {path}")
    pins = {}
    for match in PIN_BOX.finditer(path.read_text()):
        name = attributes(match[5]).get("name")
        if not name:
            raise ValueError(f"{path}: pin box without a name: {match[0]!r}")
        x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        pins[name] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise ValueError(f"{path} holds no pins")
    return pins


def attributes(text):
    return {key: value.strip('"') for key, value in ATTRIBUTE.findall(text)}


# WRITER
def quote(value):
    value = str(value)
    if PLAIN.fullmatch(value):
        return value
    escaped = value.replace("\\", "\\\\").replace('"', '\\"').replace("{", "\\{").replace("}", "\\}")
    return f'"{escaped}"'


def instance(symbol, x, y, rotation, flip, props):
    text = " ".join(f"{key}={quote(value)}" for key, value in props.items())
    return f"C {{{symbol}}} {x:g} {y:g} {rotation} {flip} {{{text}}}"


def stub(x, y, dx, dy):
    """Wire end beside a pin, pointing away from the symbol's middle."""
    if abs(dx) >= abs(dy):
        return x + math.copysign(STUB, dx or -1), y
    return x, y + math.copysign(STUB, dy)


def schematic(cell, note=None):
    """xschem schematic of a cell's devices on labelled nets; note is a text line above them."""
    lines = []
    if note:
        lines.append(f"T {{{note}}} {PORT_X} {-4 * PORT_PITCH} 0 0 0.4 0.4 {{}}")
    names = []
    labels = 0

    def label(x, y, net, right):
        nonlocal labels
        labels += 1
        names.append(f"lab{labels}")
        lines.append(instance("lab_pin.sym", x, y, 0, int(right), {"name": f"lab{labels}", "lab": net}))

    # PORT PINS
    # iopin for every port, as the cell's symbol declares each pin inout
    for number, port in enumerate(cell.ports, 1):
        y = PORT_PITCH * (number - 1)
        names.append(f"port{number}")
        lines.append(instance("iopin.sym", PORT_X, y, 2, 0,
                              {"name": f"port{number}", "lab": port.name, "sim_pinnumber": number}))
        lines.append(f"N {PORT_X} {y} {PORT_X + 2 * STUB} {y} {{lab={quote(port.name)}}}")
        label(PORT_X + 2 * STUB, y, port.name, True)

    # DEVICES
    for index, device in enumerate(cell.devices):
        pins = symbol_pins(device.symbol)
        unknown = [name for name in device.pins if name not in pins]
        if unknown:
            raise ValueError(f"{cell.name}: device {device.name} names pin {', '.join(unknown)} "
                             f"that {symbol_path(device.symbol)} lacks (it has {', '.join(pins)})")
        open_pins = [name for name in pins if name not in device.pins]
        if open_pins:
            raise ValueError(f"{cell.name}: device {device.name} leaves pin {', '.join(open_pins)} "
                             f"of {device.symbol} unconnected")

        if "name" in device.props:
            raise ValueError(f"{cell.name}: device {device.name} carries a name among its props")

        x = PITCH_X * (index % COLUMNS)
        y = PITCH_Y * (index // COLUMNS)
        names.append(device.name)
        lines.append(instance(device.symbol, x, y, 0, 0, {"name": device.name, **device.props}))
        for name, (px, py) in pins.items():
            end_x, end_y = stub(x + px, y + py, px, py)
            net = device.pins[name]
            lines.append(f"N {x + px:g} {y + py:g} {end_x:g} {end_y:g} {{lab={quote(net)}}}")
            label(end_x, end_y, net, px >= 0)

    # NAMES
    seen = set()
    for name in names:
        if name.lower() in seen:
            raise ValueError(f"{cell.name}: instance name {name} is used twice in the schematic")
        seen.add(name.lower())

    return HEADER + "\n".join(lines) + ("\n" if lines else "")
