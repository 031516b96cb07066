import json
import zipfile
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cabix.lut import raw
from cabix.pdk import sky130

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cdg")
READ = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cdg", "capbd")
OVERLAP = ("cgso", "cgdo", "cgbo", "dwc", "dlc")
VERSION = 3

# The native device is a depletion device that a follower drives below its source
VGS_START = {"nfet_03v3_nvt": -0.6}


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Grid:
    vgs: tuple
    vds: tuple
    vsb: tuple

    def arrays(self):
        return np.array(self.vgs), np.array(self.vds), np.array(self.vsb)


def _axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return tuple(round(start + index * step, 6) for index in range(count))


def grid(dev, vdd, vsb_max=0.6, vgs_step=0.01, vds_step=0.02, vsb_step=0.1):
    if not vdd > 0:
        raise ValueError(f"--vdd {vdd} V must be positive")
    if not vsb_max >= 0:
        raise ValueError(f"largest VSB {vsb_max} V must not be negative")
    top = round(round(vdd / vgs_step) * vgs_step, 6)
    start = VGS_START.get(dev, 0.0)
    vds_top = round(round(vdd / vds_step) * vds_step, 6)
    vsb_top = round(np.ceil(vsb_max / vsb_step - 1e-9) * vsb_step, 6)
    return Grid(_axis(start, top, vgs_step), _axis(vds_step, vds_top, vds_step), _axis(0.0, vsb_top, vsb_step))


def junctions(w):
    """Drain and source junctions of one finger, as the kit's xschem symbol writes them for nf = 1."""
    return {"ad": 0.29 * w, "as": 0.29 * w, "pd": 2 * (w + 0.29), "ps": 2 * (w + 0.29)}


def device_line(name, d, g, s, b, dev, w, l, junction=None):
    j = junction or junctions(w)
    return (f"{name} {d} {g} {s} {b} {sky130.device(dev).model} l={l:g} w={w:g} nf=1 "
            f"ad={j['ad']:.6g} as={j['as']:.6g} pd={j['pd']:.6g} ps={j['ps']:.6g}")


def deck(dev, w, l, corner, axes):
    sign = -1 if sky130.device(dev).polarity == "p" else 1
    inside = sky130.instance(dev, "xm1")
    vgs, vds, vsb = axes.vgs, axes.vds, axes.vsb
    step_vgs = vgs[1] - vgs[0]
    step_vds = vds[1] - vds[0] if len(vds) > 1 else vds[0]
    saves = " ".join(f"@{inside}[{name}]" for name in READ)
    bulk = " ".join(f"{value:.3f}" for value in vsb)
    return "\n".join([
        f"cabix lut {dev} w={w:g} l={l:g} at {corner.name}",
        sky130.model_header(corner.process, corner.res, corner.cap).rstrip(),
        f".temp {corner.temp:g}",
        "Vd d 0 0",
        "Vg g 0 0",
        "Vb b 0 0",
        device_line("Xm1", "d", "g", "0", "b", dev, w, l),
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "set appendwrite",
        f"save v(g) v(d) {saves}",
        f"foreach vsb {bulk}",
        f"alter vb dc = {'-' if sign > 0 else ''}$vsb",
        f"dc vg {sign * vgs[0]:.4f} {sign * vgs[-1]:.4f} {sign * step_vgs:.4f} "
        f"vd {sign * vds[0]:.4f} {sign * vds[-1]:.4f} {sign * step_vds:.4f}",
        "write sweep.raw",
        "end",
        f"showmod {inside}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def _overlap(text):
    values = {}
    for name in OVERLAP:
        found = re.search(rf"^\s*{name}\s+(\S+)\s*$", text, re.M)
        if not found:
            raise SweepError(f"showmod printed no {name}")
        values[name] = float(found.group(1))
    return values


def run(job):
    """One ngspice process for one (L, corner): every VSB, the nested VGS and VDS sweep."""
    dev, w, l, corner, axes, folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.raw").unlink(missing_ok=True)
    (folder / "sweep.sp").write_text(deck(dev, w, l, corner, axes))
    (folder / ".spiceinit").write_text(sky130.SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment)
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    where = f"{dev} L = {l:g} um at {corner.name}"
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or "could not find" in line]
    if done.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit {done.returncode}"
        raise SweepError(f"ngspice failed for {where}: {detail} (log in {folder / 'sweep.log'})")
    plots = raw.read(folder / "sweep.raw")
    vgs, vds, vsb = axes.arrays()
    if len(plots) != len(vsb):
        raise SweepError(f"{where}: {len(plots)} of {len(vsb)} VSB sweeps came back")
    overlap = _overlap(done.stdout)
    polarity = -1 if sky130.device(dev).polarity == "p" else 1
    inside = sky130.instance(dev, "xm1")
    weff = w * 1e-6 - 2 * overlap["dwc"]
    leff = l * 1e-6 - 2 * overlap["dlc"]

    shape = (len(vsb), len(vds), len(vgs))
    data = {name: np.empty(shape) for name in QUANTITIES}
    for index, plot in enumerate(plots):
        points = len(vgs) * len(vds)
        read = {}
        for name in READ:
            key = next((k for k in plot if re.sub(r"^[iv]\((.*)\)$", r"\1", k) == f"@{inside}[{name}]"), None)
            if key is None:
                raise SweepError(f"{where}: the sweep saved no {name}")
            read[name] = plot[key]
        for name, vector in read.items():
            if len(vector) != points:
                raise SweepError(f"{where}: {len(vector)} of {points} points at VSB = {vsb[index]} V")
        gate = polarity * plot["v(g)"].reshape(len(vds), len(vgs))
        drain = polarity * plot["v(d)"].reshape(len(vds), len(vgs))
        if not (np.allclose(gate, vgs[None, :], atol=1e-6) and np.allclose(drain, vds[:, None], atol=1e-6)):
            raise SweepError(f"{where}: sweep points do not fall on the table's VGS and VDS axes")
        grid2 = lambda name: read[name].reshape(len(vds), len(vgs))
        data["id"][index] = np.abs(grid2("id"))
        data["gm"][index] = np.abs(grid2("gm"))
        data["gds"][index] = np.abs(grid2("gds"))
        data["gmb"][index] = np.abs(grid2("gmbs"))
        data["vth"][index] = np.abs(grid2("vth"))
        data["vdsat"][index] = np.abs(grid2("vdsat"))
        # BSIM4 reports intrinsic transcapacitances with the overlap and junctions left out
        data["cgg"][index] = grid2("cgg") + (overlap["cgso"] + overlap["cgdo"]) * weff + overlap["cgbo"] * leff
        data["cgs"][index] = -grid2("cgs") + overlap["cgso"] * weff
        data["cgd"][index] = -grid2("cgd") + overlap["cgdo"] * weff
        data["cdd"][index] = grid2("cdd") + overlap["cgdo"] * weff + grid2("capbd")
        data["cdg"][index] = -grid2("cdg") + overlap["cgdo"] * weff
    for name, values in data.items():
        if not np.all(np.isfinite(values)):
            raise SweepError(f"{where}: {name} holds values that are not finite")
    return l, corner.name, {name: values.astype(np.float32) for name, values in data.items()}


def table_path(root, dev, w, corner):
    return Path(root) / dev / f"w{w:.2f}".replace(".", "p") / f"{corner}.npz"


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def build(dev, ls, w, vdd, corners, root="build/lut", vsb_max=0.6, jobs=None, progress=True, work=None):
    """Sweep every (L, corner) and write one table per corner; nothing is written unless all sweeps hold."""
    for l in ls:
        sky130.check_size(dev, w, l)
    if not corners:
        raise ValueError("no corner to sweep")
    axes = grid(dev, vdd, vsb_max)
    work = Path(work or tempfile.mkdtemp(prefix="cabix-lut-"))
    tasks = [(dev, w, l, corner, axes, work / f"{corner.name}_l{l:g}") for corner in corners for l in ls]
    results = {}
    started = time.monotonic()
    width = min(jobs or cores(), len(tasks))
    with ProcessPoolExecutor(max_workers=width) as pool:
        futures = [pool.submit(run, task) for task in tasks]
        failures = []
        for done, future in enumerate(futures, 1):
            try:
                l, corner, data = future.result()
                results[(l, corner)] = data
            except Exception as error:
                failures.append(str(error))
            if progress and len(tasks) > 1:
                end = "\r" if sys.stderr.isatty() and done < len(tasks) else "\n"
                print(f"cabix lut: {done}/{len(tasks)} sweeps of {dev} done, {time.monotonic() - started:.0f} s",
                      end=end, file=sys.stderr, flush=True)
    if failures:
        more = f" (and {len(failures) - 2} more)" if len(failures) > 2 else ""
        raise SweepError("; ".join(failures[:2]) + more)

    written = []
    for corner in corners:
        path = table_path(root, dev, w, corner.name)
        merged = _merge(path, dev, w, corner, axes, {l: results[(l, corner.name)] for l in ls})
        path.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile(dir=path.parent, suffix=".npz", delete=False) as handle:
            np.savez(handle, **merged)
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, path)
        written.append(path)
    return written


def _meta(dev, w, corner, axes):
    return {
        "version": VERSION, "dev": dev, "w": w, "polarity": sky130.device(dev).polarity,
        "corner": {"name": corner.name, "process": corner.process, "temp": corner.temp,
                   "res": corner.res, "cap": corner.cap},
        "per": "finger", "junctions": junctions(w),
    }


def _merge(path, dev, w, corner, axes, fresh):
    """Add fresh lengths to a table of the same device, corner and axes; replace it otherwise."""
    vgs, vds, vsb = axes.arrays()
    meta = _meta(dev, w, corner, axes)
    lengths = dict(fresh)
    if path.is_file():
        try:
            with np.load(path, allow_pickle=False) as old:
                same = (json.loads(str(old["meta"])) == meta and np.array_equal(old["vgs"], vgs)
                        and np.array_equal(old["vds"], vds) and np.array_equal(old["vsb"], vsb))
                if same:
                    for index, l in enumerate(old["l"]):
                        lengths.setdefault(float(l), {name: old[name][index] for name in QUANTITIES})
        except (OSError, ValueError, KeyError, zipfile.BadZipFile):
            pass
    order = sorted(lengths)
    merged = {"meta": np.array(json.dumps(meta)), "l": np.array(order), "vsb": vsb, "vds": vds, "vgs": vgs}
    for name in QUANTITIES:
        merged[name] = np.stack([lengths[l][name] for l in order])
    return merged
