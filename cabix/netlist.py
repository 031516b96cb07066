import math
import re
from dataclasses import dataclass, field

PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s=]+)")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Compared on every device, a count left out taking its default
SIZES = ("w", "l")
COUNTS = {"nf": 1}


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)


# READING
def statements(text):
    """Logical lines: comments dropped, '+' continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:].strip()}")
        else:
            joined.append((number, line))
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in joined]


def parse(text):
    """Every .subckt of a SPICE netlist, by lower-case name."""
    subckts = {}
    current = None
    for number, line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise ValueError(f"line {number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise ValueError(f"line {number}: .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            current = Subckt(words[1], ports)
            if words[1].lower() in subckts:
                raise ValueError(f"line {number}: .subckt {words[1]} is defined twice")
        elif keyword == ".ends":
            if not current:
                raise ValueError(f"line {number}: .ends without .subckt")
            subckts[current.name.lower()] = current
            current = None
        elif current and keyword[0] == "x":
            device = instance(line, number)
            if device.name.lower() in current.devices:
                raise ValueError(f"line {number}: device {device.name} appears twice in {current.name}")
            current.devices[device.name.lower()] = device
        elif current and not keyword.startswith("."):
            raise ValueError(f"line {number}: only subcircuit instances are read, not {words[0]}")
    if current:
        raise ValueError(f".subckt {current.name} has no .ends")
    return subckts


def instance(line, number):
    first = PARAMETER.search(line)
    head = (line[:first.start()] if first else line).split()
    if len(head) < 3:
        raise ValueError(f"line {number}: {head[0]} needs nets and a model: {line!r}")
    tail = line[first.start():] if first else ""
    if PARAMETER.sub("", tail).strip():
        raise ValueError(f"line {number}: unreadable parameters in {line!r}")
    params = {key.lower(): value for key, value in PARAMETER.findall(tail)}
    return Device(head[0], head[1:-1], head[-1], params)


def subckt(text, name):
    subckts = parse(text)
    if name.lower() not in subckts:
        found = ", ".join(s.name for s in subckts.values()) or "none"
        raise ValueError(f"no .subckt {name} in the netlist (found {found})")
    return subckts[name.lower()]


def number(text, where):
    match = NUMBER.fullmatch(text.strip("'\""))
    if not match:
        raise ValueError(f"{where}: {text!r} is not a number")
    value = float(match[1])
    if match[2]:
        value *= SCALE[match[2].lower()]
    return value


# COMPARING
def multiplicity(device):
    """m, or the kit's mult where m is left out; the two must agree where both are given."""
    where = f"device {device.name}"
    m = number(device.params["m"], f"{where} m") if "m" in device.params else None
    mult = number(device.params["mult"], f"{where} mult") if "mult" in device.params else None
    if m is not None and mult is not None and not same(m, mult):
        raise ValueError(f"{where}: m={device.params['m']} and mult={device.params['mult']} disagree")
    return next((value for value in (m, mult) if value is not None), 1.0)


def same(a, b):
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-18)


def compare(reference, other):
    """Differences of other from reference: name, ports, and per device model, nets and sizes."""
    differences = []
    if reference.name.lower() != other.name.lower():
        differences.append(f"subcircuit {other.name}, expected {reference.name}")
    if reference.ports != other.ports:
        differences.append(f"ports {' '.join(other.ports)}, expected {' '.join(reference.ports)}")

    for key in reference.devices.keys() - other.devices.keys():
        differences.append(f"device {reference.devices[key].name} is missing")
    for key in other.devices.keys() - reference.devices.keys():
        differences.append(f"device {other.devices[key].name} is not expected")

    for key in sorted(reference.devices.keys() & other.devices.keys()):
        expected, found = reference.devices[key], other.devices[key]
        where = f"device {expected.name}"
        if expected.model.lower() != found.model.lower():
            differences.append(f"{where}: model {found.model}, expected {expected.model}")
        if expected.nets != found.nets:
            differences.append(f"{where}: nets {' '.join(found.nets)}, expected {' '.join(expected.nets)}")
        for size in SIZES:
            if (size in expected.params) != (size in found.params):
                differences.append(f"{where}: {size.upper()} is given on one side only")
            elif size in expected.params:
                a = number(expected.params[size], f"{where} {size.upper()}")
                b = number(found.params[size], f"{where} {size.upper()}")
                if not same(a, b):
                    differences.append(f"{where}: {size.upper()}={found.params[size]}, "
                                       f"expected {expected.params[size]}")
        for count, default in COUNTS.items():
            a = number(expected.params.get(count, str(default)), f"{where} {count}")
            b = number(found.params.get(count, str(default)), f"{where} {count}")
            if not same(a, b):
                differences.append(f"{where}: {count}={b:g}, expected {a:g}")
        a, b = multiplicity(expected), multiplicity(found)
        if not same(a, b):
            differences.append(f"{where}: multiplicity {b:g}, expected {a:g}")
    return differences
