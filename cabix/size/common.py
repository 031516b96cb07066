import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from cabix import spec
from cabix.lut import resistor, sweep
from cabix.lut.table import LutError, load
from cabix.pdk import sky130

LUT_ROOT = "build/lut"
BIT_RATE = 500e6
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NoDesignPoint(Exception):
    """A request that no point meets; the message names the device, the corner and the shortfall."""


# ARGUMENTS
def quantity(text, name="value"):
    """A number with an optional SPICE suffix (50f, 12.2k, 646)."""
    found = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkg])?\s*", str(text), re.I)
    if not found:
        raise ValueError(f"{name} {text!r} is not a number")
    value = float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{name} {text!r} is not a finite number")
    return value


def positive(text, name):
    value = quantity(text, name)
    if value <= 0:
        raise ValueError(f"{name} {text} must be above zero")
    return value


def count(text, name):
    """A whole number above zero."""
    found = re.fullmatch(r"\s*\+?(\d+)\s*", str(text))
    if not found:
        raise ValueError(f"{name} {text!r} is not a whole number")
    value = int(found.group(1))
    if value <= 0:
        raise ValueError(f"{name} {text} must be above zero")
    return value


def span(text, name):
    """LOW:HIGH, or LOW:HIGH:STEP."""
    parts = str(text).split(":")
    if len(parts) not in (2, 3):
        raise ValueError(f"{name} {text!r} is not LOW:HIGH or LOW:HIGH:STEP")
    values = [quantity(part, name) for part in parts]
    if values[1] < values[0] or (len(values) == 3 and values[2] <= 0):
        raise ValueError(f"{name} {text!r} is not an increasing range")
    return tuple(values)


def add_common(parser):
    parser.add_argument("--corners", help="corners of the specification, comma separated (default all)")
    parser.add_argument("--lut", default=LUT_ROOT, help="table folder (default build/lut)")
    parser.add_argument("--out", help="sizes file to write (default build/size/STAGE/sizes.toml)")
    parser.add_argument("--check", nargs="?", const="all", metavar="CORNERS",
                        help="simulate the sized devices with ngspice .op and .ac at every corner, or the ones named")
    parser.add_argument("--header", help="model deck for --check in place of the kit's corner files (a sign-off header)")
    parser.add_argument("--netlist", help="extracted netlist whose finger junctions the --check decks take")
    parser.add_argument("--jobs", type=int, help="ngspice processes at a time (default one per core)")


def corners_of(args):
    return spec.corners(args.corners.split(",") if args.corners else None)


def checked_corners(args, corners):
    if not args.check:
        return []
    if args.check == "all":
        return list(corners)
    names = args.check.split(",")
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ValueError(f"--check corner {', '.join(unknown)} is not among the sized corners ({', '.join(known)})")
    return [known[name] for name in names]


# TABLES
def _table_holds(path, l, vdd, vsb):
    try:
        table = load(path)
    except LutError:
        return False
    lengths = table.axes["L"]
    return (any(abs(length - l) < 1e-6 for length in lengths)
            and table.axes["VDS"][-1] >= vdd - 1e-6 and table.axes["VGS"][-1] >= vdd - 1e-6
            and table.axes["VSB"][-1] >= vsb - 1e-6)


def tables(dev, w, l, corners, vdd, vsb=0.6, root=LUT_ROOT, jobs=None):
    """The table of one device at every corner, swept first where it is missing or too small."""
    sky130.check_size(dev, w, l)
    missing = [corner for corner in corners
               if not _table_holds(sweep.table_path(root, dev, w, corner.name), l, vdd, vsb)]
    if missing:
        # A table that gains a length keeps its range and its other lengths; one whose range
        # grows is swept again whole, so sizers asking for different ranges share it
        olds = []
        for corner in missing:
            try:
                olds.append(load(sweep.table_path(root, dev, w, corner.name)))
            except LutError:
                continue
        lengths, top, bulk = {float(l)}, vdd, vsb
        for old in olds:
            top = max(top, float(old.axes["VGS"][-1]), float(old.axes["VDS"][-1]))
            bulk = max(bulk, float(old.axes["VSB"][-1]))
        for old in olds:
            if min(old.axes["VGS"][-1], old.axes["VDS"][-1]) < top - 1e-6 or old.axes["VSB"][-1] < bulk - 1e-6:
                lengths |= {float(value) for value in old.axes["L"]}
        names = ", ".join(corner.name for corner in missing)
        sizes = ", ".join(f"{value:g}" for value in sorted(lengths))
        print(f"cabix size: sweeping {dev} W {w:g} um L {sizes} um to {top:g} V at {names}", file=sys.stderr)
        sweep.build(dev, sorted(lengths), w, top, missing, root, bulk, jobs)
    return {corner.name: load(sweep.table_path(root, dev, w, corner.name)) for corner in corners}


def resistors(w, corners, root=LUT_ROOT, jobs=None):
    """The xhigh_po strip of width w at every corner, measured first where it is missing."""
    missing = [corner for corner in corners if not resistor.table_path(root, w, corner.name).is_file()]
    if missing:
        print(f"cabix size: measuring xhigh_po w {w:g} um at {', '.join(c.name for c in missing)}", file=sys.stderr)
        resistor.build(w, missing, root, jobs)
    return {corner.name: resistor.Resistor(resistor.table_path(root, w, corner.name)) for corner in corners}


# PRINTING
def table(rows, columns):
    """Text table; columns are (header, key, format) and rows are dicts."""
    cells = [[header for header, _, _ in columns]]
    for row in rows:
        line = []
        for _, key, form in columns:
            value = row.get(key)
            line.append("-" if value is None else (form.format(value) if form else str(value)))
        cells.append(line)
    widths = [max(len(line[index]) for line in cells) for index in range(len(columns))]
    text = []
    for number, line in enumerate(cells):
        text.append("  ".join(cell.rjust(width) if number and index else cell.ljust(width)
                              for index, (cell, width) in enumerate(zip(line, widths))).rstrip())
        if number == 0:
            text.append("  ".join("-" * width for width in widths))
    return "\n".join(text)


# SIZES FILE
def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ValueError(f"sizes file value {value} is not finite")
        # nine significant digits, so femtofarads and microamperes keep theirs
        return repr(float(f"{value:.9g}"))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise TypeError(f"sizes file value {value!r} has no TOML form")


def _toml_table(prefix, data, lines):
    plain = {key: value for key, value in data.items() if not isinstance(value, dict)}
    nested = {key: value for key, value in data.items() if isinstance(value, dict)}
    if prefix:
        lines.append(f"\n[{prefix}]")
    lines += [f"{key} = {_toml_value(value)}" for key, value in plain.items()]
    for key, value in nested.items():
        _toml_table(f"{prefix}.{key}" if prefix else key, value, lines)


def write_sizes(path, stage, data, argv):
    """Write the sizes of one stage; the first line names the command that wrote it."""
    lines = ["# written by cabix size " + " ".join(shlex.quote(part) for part in argv)]
    _toml_table(stage, data, lines)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    os.replace(temporary, path)
    return path


def default_out(stage):
    return Path("build/size") / stage / "sizes.toml"


# CHECK RUNS
def header(corner, override=None):
    """Models and temperature of a check deck: the kit's corner files, or a sign-off header file."""
    if override:
        path = Path(override)
        if not path.is_file():
            raise RuntimeError(f"model header {path} is missing")
        return f".include {path.resolve()}\n"
    return sky130.model_header(corner.process, corner.res, corner.cap) + f".temp {corner.temp:g}\n"


_JUNCTIONS = {}


def use_netlist(path):
    """Take each finger's drain and source junctions from an extracted netlist, keyed by device, W and L."""
    _JUNCTIONS.clear()
    if path is None:
        return
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"extracted netlist {path} is missing")
    pattern = re.compile(r"^X\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__(\w+)\s+(.*)$", re.I)
    for line in path.read_text().splitlines():
        found = pattern.match(line)
        if not found:
            continue
        first, second, dev, rest = found.groups()
        values = {key.lower(): float(value) for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", rest)}
        if not {"w", "l", "ad", "as", "pd", "ps"} <= set(values):
            raise RuntimeError(f"{path}: device line {line!r} has no junction areas")
        # Magic may write a finger with drain and source swapped
        drain_first = re.search(r"_D[AB]$", first) is not None
        if not drain_first and re.search(r"_D[AB]$", second) is None:
            continue
        side = ("ad", "pd", "as", "ps") if drain_first else ("as", "ps", "ad", "pd")
        key = (dev, round(values["w"], 3), round(values["l"], 3))
        _JUNCTIONS.setdefault(key, {"ad": values[side[0]], "pd": values[side[1]],
                                    "as": values[side[2]], "ps": values[side[3]]})
    if not _JUNCTIONS:
        raise RuntimeError(f"extracted netlist {path} holds no finger with a drain port")


def device(name, d, g, s, b, dev, w, l, fingers):
    """A sized device as fingers of the one-finger device that the tables hold."""
    junction = None
    if _JUNCTIONS:
        junction = _JUNCTIONS.get((dev, round(w, 3), round(l, 3)))
        if junction is None:
            raise RuntimeError(f"the extracted netlist holds no {dev} finger of W {w:g} um and L {l:g} um")
    return sweep.device_line(name, d, g, s, b, dev, w, l, junction) + f" m={fingers:d}"


def _simulate(job):
    name, text, folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "check.sp").write_text(text)
    (folder / ".spiceinit").write_text(sky130.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = done.stdout + done.stderr
    (folder / "check.log").write_text(output)
    bad = [line for line in output.splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.I) or "could not find" in line or "failed" in line.lower()]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"check run {name} failed: {'; '.join(bad[:3]) or f'exit {done.returncode}'} "
                           f"(log in {folder / 'check.log'})")
    figures = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M):
        figures[match.group(1).lower()] = float(match.group(2))
    return name, figures


def simulate(decks, jobs=None, work=None):
    """Run check decks, one ngspice process each, and return the 'name = value' lines each printed."""
    if not decks:
        return {}
    work = Path(work or tempfile.mkdtemp(prefix="cabix-check-"))
    tasks = [(name, text, work / name) for name, text in decks.items()]
    with ProcessPoolExecutor(max_workers=min(jobs or sweep.cores(), len(tasks))) as pool:
        return dict(pool.map(_simulate, tasks))


def error_pct(predicted, simulated):
    if simulated == 0:
        return math.inf
    return 100.0 * (predicted - simulated) / simulated


def check_table(rows):
    """Prediction beside simulation, with the error in percent, and the largest errors as figures."""
    columns = [("corner", "corner", ""), ("figure", "figure", ""), ("predicted", "predicted", "{:.5g}"),
               ("simulated", "simulated", "{:.5g}"), ("error %", "error", "{:+.2f}")]
    text = table(rows, columns)
    worst = {}
    for row in rows:
        kind = row["kind"]
        worst[kind] = max(worst.get(kind, 0.0), abs(row["error"]))
    lines = [text, ""] + [f"{kind}_err_pct = {value:.3f}" for kind, value in sorted(worst.items())]
    return "\n".join(lines)
