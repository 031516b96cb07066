import json
import os
import re
import subprocess
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from cabix.lut.sweep import SweepError, cores
from cabix.pdk import sky130

VIEWS = ("kit", "tempco")
LENGTHS = (5.0, 15.0)
VERSION = 3


def table_path(root, w, corner):
    return Path(root) / "res_xhigh_po" / f"w{w:.2f}".replace(".", "p") / f"{corner}.json"


def deck(w, corner):
    model = sky130.resistor("res_xhigh_po").model(w)
    lines = [f"cabix xhigh_po w={w:g} at {corner.name}",
             sky130.model_header(corner.process, corner.res, corner.cap).rstrip(),
             f".temp {corner.temp:g}"]
    for index, length in enumerate(LENGTHS):
        lines += [f"V{index} a{index} 0 0.1", f"X{index} a{index} 0 0 {model} l={length:g}"]
    lines += [".control", "set num_threads=1", "op"]
    for index, _ in enumerate(LENGTHS):
        lines.append(f"print -0.1/i(v{index})")
    lines += ["show r", "show c", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(job):
    w, corner, folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "res.sp").write_text(deck(w, corner))
    (folder / ".spiceinit").write_text(sky130.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "res.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = done.stdout + done.stderr
    (folder / "res.log").write_text(text)
    where = f"xhigh_po w = {w:g} um at {corner.name}"
    if done.returncode != 0 or re.search(r"^\s*(error|fatal)\b", text, re.I | re.M):
        raise SweepError(f"ngspice failed for {where} (log in {folder / 'res.log'})")
    totals = [float(value) for value in re.findall(r"^-0\.1/i\(v\d\) = (\S+)", text, re.M)]
    heads = _row(text, "resistance")
    caps = _named(text, "capacitance")
    if len(totals) != len(LENGTHS) or len(heads) != 2 * len(LENGTHS) or len(caps) != 2 * len(LENGTHS):
        raise SweepError(f"{where}: ngspice printed {len(totals)} values, {len(heads)} heads and {len(caps)} capacitors")
    head = heads[0]
    bodies = [total - 2 * head for total in totals]
    slope = (bodies[1] - bodies[0]) / (LENGTHS[1] - LENGTHS[0])
    # show c lists the instances in its own order, so each capacitor is placed by its name
    pair_caps = [sum(value for device, value in caps if device.startswith(f"c.x{i}.")) for i in range(len(LENGTHS))]
    if any(sum(device.startswith(f"c.x{i}.") for device, _ in caps) != 2 for i in range(len(LENGTHS))):
        raise SweepError(f"{where}: ngspice printed capacitors {', '.join(device for device, _ in caps)}")
    cap_slope = (pair_caps[1] - pair_caps[0]) / (LENGTHS[1] - LENGTHS[0])
    return corner.name, {
        "version": VERSION, "w": w, "corner": corner.name, "temp": corner.temp,
        "sheet": sky130.xhigh_po_sheet(corner.res),
        "head": head, "body_per_um": slope, "body_at_zero": bodies[0] - slope * LENGTHS[0],
        "cap_per_um": cap_slope, "cap_at_zero": pair_caps[0] - cap_slope * LENGTHS[0],
    }


def _row(text, name):
    values = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == name:
            values += [float(part) for part in parts[1:]]
    return values


def _named(text, name):
    """Values of one row of a show listing, each with the device named above it."""
    values = []
    devices = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == "device":
            devices = parts[1:]
        elif parts and parts[0] == name:
            values += list(zip(devices, (float(part) for part in parts[1:])))
    return values


def build(w, corners, root="build/lut", jobs=None):
    work = Path(tempfile.mkdtemp(prefix="cabix-res-"))
    tasks = [(w, corner, work / corner.name) for corner in corners]
    with ProcessPoolExecutor(max_workers=min(jobs or cores(), len(tasks))) as pool:
        results = dict(pool.map(run, tasks))
    paths = []
    for corner in corners:
        path = table_path(root, w, corner.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(results[corner.name], indent=1) + "\n")
        paths.append(path)
    return paths


class Resistor:
    """The xhigh_po strip of one width at one corner, in the kit's view and with the kit's tempco applied."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise ValueError(f"resistor table {self.path} is missing")
        try:
            self.data = json.loads(self.path.read_text())
            self.head = float(self.data["head"])
            self.body_per_um = float(self.data["body_per_um"])
            self.body_at_zero = float(self.data["body_at_zero"])
            self.temp = float(self.data["temp"])
            self.sheet = float(self.data["sheet"])
        except (ValueError, KeyError, TypeError) as error:
            raise ValueError(f"resistor table {self.path} can't be read: {error}") from None
        if self.data.get("version") != VERSION:
            raise ValueError(f"resistor table {self.path} is of version {self.data.get('version')}, not {VERSION}")

    def factors(self, view):
        if view == "kit":
            return 1.0, 1.0
        if view == "tempco":
            return sky130.xhigh_po_factors(self.sheet, self.temp)
        raise ValueError(f"resistor view {view!r} is not one of {', '.join(VIEWS)}")

    def value(self, length, view="kit"):
        """Ohms of one segment of body length um, heads included."""
        body, head = self.factors(view)
        return body * (self.body_at_zero + self.body_per_um * length) + 2 * head * self.head

    def length(self, ohms, view="kit"):
        body, head = self.factors(view)
        return ((ohms - 2 * head * self.head) / body - self.body_at_zero) / self.body_per_um

    def capacitance(self, length):
        return float(self.data["cap_at_zero"]) + float(self.data["cap_per_um"]) * length
