import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from cabix.check.layout import CheckError, Drawing
from cabix.check.rings import describe, rings_around
from cabix.pdk.sky130 import GRID, LAYERS, nm, rule

STEP = nm(GRID)
RINGS = ("ptap", "nwell", "deep_nwell", "none")
STYLES = {"DiffPair": (None,), "Mirror": ("common_centroid", "interdigitated"), "ResArray": ("series", "parallel")}
MARKER = re.compile(r"cabix (?P<primitive>\w+)(?: (?P<style>\w+))? pattern=(?P<pattern>\S+) ring=(?P<ring>\S+)")

# Islands of one row stand at the diffusion spacing rule, so a wider gap ends the row
ROW_GAP = max(nm(rule("diff_space")), nm(rule("mv_diff_space")))


@dataclass
class Marker:
    text: str
    primitive: str
    style: str
    pattern: str
    ring: str
    x: int
    y: int

    @property
    def centroid_held(self):
        return self.primitive == "DiffPair" or self.style == "common_centroid"


def parse(text, x, y):
    found = MARKER.fullmatch(text)
    if not found:
        raise CheckError(f"garbled marker {text!r}: expected 'cabix <Primitive>[ <style>] pattern=<letters> ring=<kind>'")
    primitive, style, pattern, ring = found.group("primitive", "style", "pattern", "ring")
    if primitive not in STYLES:
        raise CheckError(f"garbled marker {text!r}: no primitive {primitive}")
    if style not in STYLES[primitive]:
        styles = " or ".join(s for s in STYLES[primitive] if s) or "none"
        raise CheckError(f"garbled marker {text!r}: {primitive} takes style {styles}, not {style or 'none'}")
    if ring not in RINGS:
        raise CheckError(f"garbled marker {text!r}: ring {ring} is not one of {', '.join(RINGS)}")
    letters = "R" if primitive == "ResArray" else "AB"
    if not re.fullmatch(rf"D*[{letters}]+D*", pattern) or not set(letters) <= set(pattern):
        raise CheckError(f"garbled marker {text!r}: pattern {pattern} needs {' and '.join(letters)} "
                         "fingers with dummies D only at the ends")
    return Marker(text, primitive, style, pattern, ring, x, y)


@dataclass
class Row:
    path: Path
    marker: str
    error: str = None
    reads: str = None
    a: tuple = None
    b: tuple = None
    held: bool = False
    dummies: tuple = None
    strips: int = None
    extent: tuple = None
    found: set = field(default_factory=set)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return self.error is None and not self.failures

    @property
    def difference(self):
        if self.a is None or self.b is None:
            return None
        return (self.b[0] - self.a[0], self.b[1] - self.a[1])

    def line(self):
        parts = [str(self.path), f'"{self.marker}"']
        if self.error:
            return "  ".join(parts + [f"ERROR {self.error}"])
        if self.reads is not None:
            parts.append(f"reads={self.reads}")
            centroids = f"A={_point(self.a)} B={_point(self.b)} B-A={_point(self.difference)} nm"
            parts.append(centroids if self.held else centroids + " (not held)")
            parts.append(f"dummies={self.dummies[0]}/{self.dummies[1]}")
        else:
            parts.append(f"strips={self.strips}")
        parts.append(f"enclosing={describe(self.found)}")
        if self.passed:
            parts.append("pass")
        else:
            named = [rule + (f" ({detail})" if detail else "") for rule, detail in self.failures]
            parts.append("FAIL " + ", ".join(named))
        return "  ".join(parts)


def _point(point):
    if point is None:
        return "-"
    return f"({float(point[0]):.1f}, {float(point[1]):.1f})"


# TRACING
def crossing(polygons, y):
    return [p for p in polygons if p.bbox().bottom < y < p.bbox().top]


def trace_fingers(drawing, marker):
    """The fingers of the finger row under a marker, left to right, and the row's diffusion."""
    islands = sorted(crossing(drawing.region("diff").each(), marker.y), key=lambda p: p.bbox().left)
    chains = []
    for island in islands:
        box = island.bbox()
        if chains and box.left - chains[-1][1] <= ROW_GAP:
            chains[-1][1] = max(chains[-1][1], box.right)
            chains[-1][2].append(island)
        else:
            chains.append([box.left, box.right, [island]])
    row = next((chain for chain in chains if chain[0] <= marker.x <= chain[1]), None)
    if row is None:
        raise CheckError(f"no finger row crosses the marker at ({marker.x * drawing.dbu:.3f}, "
                         f"{marker.y * drawing.dbu:.3f}) um")
    left, right, diffusion = row
    gates = [g for g in crossing(drawing.gates(), marker.y) if left <= g.bbox().left and g.bbox().right <= right]
    fingers = sorted((drawing.finger(g) for g in gates), key=lambda f: f.box.left)
    if len(fingers) != len(marker.pattern):
        raise CheckError(f"the row at the marker has {len(fingers)} fingers, "
                         f"its pattern {marker.pattern} has {len(marker.pattern)}")
    return fingers, db.Region(diffusion), (left, right)


def trace_strips(drawing, marker):
    """The poly strips of a resistor row: the run of pattern-many strips centred on the marker."""
    count = len(marker.pattern)
    strips = sorted(crossing(drawing.region("poly").each(), marker.y), key=lambda p: p.bbox().center().x)
    if len(strips) < count:
        raise CheckError(f"{len(strips)} poly strips cross the marker's line, its pattern "
                         f"{marker.pattern} has {count}")
    centres = [s.bbox().center().x for s in strips]
    runs = range(len(strips) - count + 1)
    start = min(runs, key=lambda i: abs(centres[i] + centres[i + count - 1] - 2 * marker.x))
    run = centres[start:start + count]
    offset = abs(run[0] + run[-1] - 2 * marker.x)
    if offset >= min(b - a for a, b in zip(run, run[1:])):
        raise CheckError(f"no run of {count} poly strips is centred on the marker at "
                         f"({marker.x * drawing.dbu:.3f}, {marker.y * drawing.dbu:.3f}) um")
    chosen = strips[start:start + count]
    return db.Region(chosen), (chosen[0].bbox().left, chosen[-1].bbox().right)


# READING THE ROW
def first_gate(marker, fingers, letter, other=None):
    for wanted, finger in zip(marker.pattern, fingers):
        if wanted == letter and not finger.tied and finger.gate != other:
            return finger.gate
    return None


def letters(marker, fingers):
    """The row as the geometry reads it: D for a dummy, A and B for the two sides, ? for neither.

    A DiffPair's sides are its two gate nets. A Mirror's A is the diode, its
    drain on the gate net, and B the output. In a common-gate mirror A is the
    side whose drain the first A finger holds and no B finger touches.
    """
    read = []
    if marker.primitive == "DiffPair":
        net_a = first_gate(marker, fingers, "A")
        net_b = first_gate(marker, fingers, "B", other=net_a)
        sides = {net: letter for net, letter in ((net_a, "A"), (net_b, "B")) if net}
        for finger in fingers:
            read.append("D" if finger.tied else sides.get(finger.gate, "?"))
    else:
        gate = first_gate(marker, fingers, "A")
        net_a = input_net(marker, fingers, gate)
        for finger in fingers:
            if finger.tied:
                read.append("D")
            elif gate is None or finger.gate != gate:
                read.append("?")
            else:
                read.append("A" if net_a in (finger.source, finger.drain) else "B")
    return "".join(read)


def input_net(marker, fingers, gate):
    """The net that marks a mirror's A fingers: the gate of a diode, else the drain of the input."""
    first = next((f for m, f in zip(marker.pattern, fingers) if m == "A" and not f.tied and f.gate == gate), None)
    if first is None or gate in (first.source, first.drain):
        return gate
    outputs = {net for m, f in zip(marker.pattern, fingers) if m == "B" and not f.tied for net in (f.source, f.drain)}
    drains = {first.source, first.drain} - outputs
    return drains.pop() if len(drains) == 1 else None


def centroid(fingers, read, letter):
    """Gate centroid of one side in nm, each finger weighted by its width."""
    chosen = [f for f, r in zip(fingers, read) if r == letter]
    if not chosen:
        return None
    weight = sum(f.box.height() for f in chosen)
    x = sum(Fraction(f.box.left + f.box.right, 2) * f.box.height() for f in chosen) / weight
    y = sum(Fraction(f.box.bottom + f.box.top, 2) * f.box.height() for f in chosen) / weight
    return (x, y)


def ends(read):
    """Dummies at the left and right ends; a row of dummies only counts them all on the left."""
    left = len(read) - len(read.lstrip("D"))
    if left == len(read):
        return left, 0
    return left, len(read) - len(read.rstrip("D"))


def off_body(index, finger):
    terminals = (("gate", finger.gate), ("left diffusion", finger.source), ("right diffusion", finger.drain))
    off = [name for name, net in terminals if net != finger.body]
    return f"finger {index + 1} {' and '.join(off)} off the body"


# RULES
def check_row(drawing, marker):
    row = Row(drawing.path, marker.text)
    if marker.primitive == "ResArray":
        target, row.extent = trace_strips(drawing, marker)
        row.strips = len(marker.pattern)
    else:
        fingers, target, row.extent = trace_fingers(drawing, marker)
        row.reads = letters(marker, fingers)
        row.a = centroid(fingers, row.reads, "A")
        row.b = centroid(fingers, row.reads, "B")
        row.held = marker.centroid_held
        row.dummies = ends(row.reads)

        # Symmetry
        if row.held:
            difference = row.difference
            if difference is None:
                row.failures.append(("symmetry", "a side has no finger"))
            elif abs(difference[0]) >= STEP or abs(difference[1]) >= STEP:
                row.failures.append(("symmetry", None))

        # Pattern
        if any(m in "AB" and r != m for m, r in zip(marker.pattern, row.reads)):
            row.failures.append(("pattern", f"marker {marker.pattern}"))

        # Dummies
        details = [off_body(i, f) for i, (m, f) in enumerate(zip(marker.pattern, fingers))
                   if m == "D" and not f.tied]
        short = marker.primitive == "DiffPair" and min(row.dummies) < 1
        if details or short:
            row.failures.append(("dummies", ", ".join(details) or None))

    # Ring
    row.found = rings_around(drawing, target)
    if marker.ring != "none" and marker.ring not in row.found:
        row.failures.append(("ring", f"marker asks {marker.ring}"))
    return row


def check_file(path):
    """One result per marked row of a GDS; a drawing with no marked row is an error."""
    drawing = Drawing(path)
    texts = sorted(drawing.texts("marker"), key=lambda t: (-t[2], t[1]))
    if not texts:
        layer = "/".join(str(n) for n in LAYERS["marker"])
        raise CheckError(f"{drawing.path}: no cabix marker on layer {layer}, so no row to check")
    rows = []
    for text, x, y in texts:
        try:
            rows.append(check_row(drawing, parse(text, x, y)))
        except CheckError as error:
            rows.append(Row(drawing.path, text, error=str(error)))
    return rows
