import math
import tomllib
from dataclasses import dataclass, replace
from operator import itemgetter
from pathlib import Path

import numpy as np

from cabix import spec
from cabix.lut.resistor import VIEWS
from cabix.lut.table import LutError
from cabix.pdk import sky130
from cabix.size import common

DEVICE = "pfet_01v8_lvt"
LOAD = "res_xhigh_po"
LOAD_W = 1.41
HEADROOM = 0.090
VOC_SWEEP = (0.15, 0.60, 0.005)
GMID_STEP = 0.1
TYPICAL = "tt"
BANDWIDTH = 0.7 * common.BIT_RATE
SEARCH_STEPS = 8

# the architecture's planning RCV-2 pair at a plausible bias
PLANNING_RCV2 = {"dev": "nfet_03v3_nvt", "w": 4.0, "l": 0.9, "fingers": 2}
PLANNING_BIAS = {"vgs": 0.0, "vds": 0.5, "vsb": 0.3}


# ARGUMENTS
def add_arguments(parser):
    parser.add_argument("--areq", required=True, help="least differential gain at every corner and view (V/V)")
    parser.add_argument("--voc", help="output common mode at tt in V (default: swept from 0.15 to 0.6 V)")
    parser.add_argument("--rl", default="12.2k", help="load at tt in the kit view, in Ohm (default 12.2k)")
    parser.add_argument("--vic", default="0.09", help="input common mode in V (default 0.09)")
    parser.add_argument("--vdd", default="1.2", help="VDDRX in V (default 1.2)")
    parser.add_argument("--l", default="1.0", help="pair gate length in um (default 1.0)")
    parser.add_argument("--w", default="4.0", help="pair width per finger in um (default 4.0)")
    parser.add_argument("--gmid", default="10:20", help="gm/ID sweep LOW:HIGH[:STEP] in S/A (default 10:20, step 0.1)")
    parser.add_argument("--tail", choices=("replica", "mirror", "tracking"), default="replica",
                        help="replica: VOC held at every corner (default); mirror: current held at its tt value; "
                             "tracking: the replica network whose VOC follows the replica's source")
    parser.add_argument("--fingers", help="pair fingers per side (default: from the gm/ID sweep)")
    tracking = parser.add_argument_group("tracking tail", "the bias network of --tail tracking")
    tracking.add_argument("--ratio", help="fingers of the tail and of the replica tail, TAIL:REPLICA (default 17:4)")
    tracking.add_argument("--tail-size", help="W:L of both tail devices in um (default 4:1)")
    tracking.add_argument("--replica", help="load segments of the replica string, VDR to VSS (default 8)")
    tracking.add_argument("--track", help="load segments of the tracking string, VSR to VSS (default 6)")
    tracking.add_argument("--vset-tap", help="VSET as TAP:SEGMENTS of a load string on VDD, the tap counted from VSS "
                                             "(default 4:16)")
    tracking.add_argument("--replica-fingers", help="fingers of the replica pair device (default 6)")
    tracking.add_argument("--switch", help="W:L:FINGERS of each EN steering switch, not sized (default 4:0.35:4)")
    tracking.add_argument("--ota-pair", help="W:L:FINGERS of the OTA's native pair, not sized (default 4:0.57:2)")
    tracking.add_argument("--ota-load", help="W:L:FINGERS of the OTA's PMOS mirror, not sized (default 2:1:2)")
    tracking.add_argument("--ota-tail", help="W:L:FINGERS of the OTA's NMOS tail on NB, not sized (default 2:1:2)")
    tracking.add_argument("--miller", help="UNITS:SIDE:SEGMENTS of the bias loop's Miller network, a MIM of UNITS "
                                           "square units of SIDE um from PBIAS in series with SEGMENTS load segments "
                                           "to VDR, not sized (default 4:11:1)")
    load = parser.add_mutually_exclusive_group()
    load.add_argument("--cload", help="load of each output in F (default: the planning RCV-2 pair's CGG per corner)")
    load.add_argument("--rcv2", help="RCV-2 sizes file whose pair loads each output")


@dataclass(frozen=True)
class Part:
    dev: str
    w: float
    l: float
    fingers: int

    def __str__(self):
        return f"{self.dev} W {self.w:g} um L {self.l:g} um x {self.fingers}"


@dataclass(frozen=True)
class Network:
    """The tracking tail: VOC1 = ratio / 2 x RL x (VSET / Rrep + VSR / Rtrack), every resistor a load segment."""
    tail: Part
    replica_tail: Part
    replica: Part
    replica_segments: int
    track_segments: int
    set_tap: int
    set_segments: int
    switch: Part
    ota_pair: Part
    ota_load: Part
    ota_tail: Part
    miller: tuple = (4, 11.0, 1)

    def vset(self, vdd):
        return vdd * self.set_tap / self.set_segments

    @property
    def scale(self):
        return self.tail.fingers / self.replica_tail.fingers / 2

    def intercept(self, vdd):
        return self.scale * self.vset(vdd) / self.replica_segments

    @property
    def slope(self):
        return self.scale / self.track_segments


@dataclass(frozen=True)
class Request:
    areq: float
    voc: float | None
    rl: float
    vic: float
    vdd: float
    l: float
    w: float
    gmid: tuple
    tail: str
    cload: float | None
    rcv2: str | None
    fingers: int | None = None
    network: Network | None = None


# TRACKING OPTIONS
TRACKING = {
    "ratio": "17:4", "tail_size": "4:1", "replica": "8", "track": "6", "vset_tap": "4:16", "replica_fingers": "6",
    "switch": "4:0.35:4", "ota_pair": "4:0.57:2", "ota_load": "2:1:2", "ota_tail": "2:1:2",
    "miller": "4:11:1",
}
OTA_PAIR, OTA_LOAD, OTA_TAIL = "nfet_03v3_nvt", "pfet_01v8_lvt", "nfet_01v8"

# NB carries 5 uA a finger of nfet_01v8 W 2 um L 1 um, from IBIAS in the receiver
NB_CURRENT = 5e-6


def option_name(key):
    return "--" + key.replace("_", "-")


def fields(text, name, number):
    parts = str(text).split(":")
    if len(parts) != number:
        raise ValueError(f"{name} {text!r} is not {':'.join(['N'] * number)}")
    return parts


def part(text, name, dev):
    w, l, fingers = fields(text, name, 3)
    w, l = common.positive(w, name), common.positive(l, name)
    sky130.check_size(dev, w, l)
    return Part(dev, w, l, common.count(fingers, name))


def network_of(args, w, l):
    """The tracking tail's network from its options; each one given with another tail fails."""
    given = [key for key in TRACKING if getattr(args, key) is not None]
    if args.tail != "tracking":
        if given:
            raise ValueError(f"{option_name(given[0])} sets the tracking tail; it needs --tail tracking")
        return None
    if args.voc is not None:
        raise ValueError("--voc is set by the tracking tail's network; leave it out with --tail tracking")
    value = {key: getattr(args, key) if getattr(args, key) is not None else TRACKING[key] for key in TRACKING}
    tail, replica_tail = (common.count(field, "--ratio") for field in fields(value["ratio"], "--ratio", 2))
    tail_w, tail_l = (common.positive(field, "--tail-size") for field in fields(value["tail_size"], "--tail-size", 2))
    sky130.check_size(DEVICE, tail_w, tail_l)
    tap, segments = (common.count(field, "--vset-tap") for field in fields(value["vset_tap"], "--vset-tap", 2))
    if tap >= segments:
        raise ValueError(f"--vset-tap {value['vset_tap']}: the tap must lie below the top of the string")
    return Network(
        tail=Part(DEVICE, tail_w, tail_l, tail),
        replica_tail=Part(DEVICE, tail_w, tail_l, replica_tail),
        replica=Part(DEVICE, w, l, common.count(value["replica_fingers"], "--replica-fingers")),
        replica_segments=common.count(value["replica"], "--replica"),
        track_segments=common.count(value["track"], "--track"),
        set_tap=tap, set_segments=segments,
        switch=part(value["switch"], "--switch", DEVICE),
        ota_pair=part(value["ota_pair"], "--ota-pair", OTA_PAIR),
        ota_load=part(value["ota_load"], "--ota-load", OTA_LOAD),
        ota_tail=part(value["ota_tail"], "--ota-tail", OTA_TAIL),
        miller=miller(value["miller"]),
    )


def miller(value):
    units, side, segments = fields(value, "--miller", 3)
    units, segments = common.count(units, "--miller"), common.count(segments, "--miller")
    side = common.positive(side, "--miller")
    if side < sky130.rule("capm_width"):
        raise ValueError(f"--miller {value}: a MIM unit of {side:g} um is under the least top plate")
    return units, side, segments


def request(args):
    """The validated request; a garbled value fails here, before any table is read."""
    areq = common.positive(args.areq, "--areq")
    fingers = None if args.fingers is None else common.count(args.fingers, "--fingers")
    voc = None if args.voc is None else common.positive(args.voc, "--voc")
    rl = common.positive(args.rl, "--rl")
    vic = common.quantity(args.vic, "--vic")
    vdd = common.positive(args.vdd, "--vdd")
    l = common.positive(args.l, "--l")
    w = common.positive(args.w, "--w")
    gmid = common.span(args.gmid, "--gmid")
    if gmid[0] <= 0:
        raise ValueError(f"--gmid {args.gmid} must start above zero")
    if len(gmid) == 2:
        gmid = (gmid[0], gmid[1], GMID_STEP)
    if not 0 <= vic < vdd:
        raise ValueError(f"--vic {vic:g} V must lie from 0 V up to --vdd {vdd:g} V")
    if voc is not None and voc >= vdd:
        raise ValueError(f"--voc {voc:g} V must lie below --vdd {vdd:g} V")
    cload = None if args.cload is None else common.quantity(args.cload, "--cload")
    if cload is not None and cload < 0:
        raise ValueError(f"--cload {args.cload} must not be negative")
    sky130.check_size(DEVICE, w, l)
    network = network_of(args, w, l)
    return Request(areq, voc, rl, vic, vdd, l, w, gmid, args.tail, cload, args.rcv2, fingers, network)


# TABLES
class Plane:
    """One corner's table at the pair's L, interpolated over arrays of VGS, VDS and VSB at once.

    Trilinear in VSB, VDS and VGS like Table.lookup, which takes one VSB per call; the
    pair's VSB moves with VS1 from point to point, so the sizer needs arrays on every axis.
    """

    def __init__(self, table, l):
        match = np.flatnonzero(np.abs(table.axes["L"] - l) < 1e-6)
        if not len(match):
            raise LutError(f"table {table.path} holds no L = {l:g} um")
        self.table = table
        self.corner = table.corner
        self.w = table.w
        self.vgs, self.vds, self.vsb = (table.axes[axis] for axis in ("VGS", "VDS", "VSB"))
        for axis in (self.vgs, self.vds, self.vsb):
            if len(axis) < 2 or not np.allclose(np.diff(axis), axis[1] - axis[0], atol=1e-9):
                raise LutError(f"table {table.path}: the sizer needs evenly spaced VGS, VDS and VSB axes")
        self.flat = {name: table.slab(name, match[0]).ravel() for name in table.data}
        shape = table.data["ID"].shape[1:]
        self.offsets = [(db, dd, dg, (db * shape[1] + dd) * shape[2] + dg)
                        for db in (0, 1) for dd in (0, 1) for dg in (0, 1)]
        self.strides = (shape[1] * shape[2], shape[2])

    def inside(self, vgs, vds, vsb):
        return ((vgs >= self.vgs[0] - 1e-9) & (vgs <= self.vgs[-1] + 1e-9) & (vds >= self.vds[0] - 1e-9)
                & (vds <= self.vds[-1] + 1e-9) & (vsb >= self.vsb[0] - 1e-9) & (vsb <= self.vsb[-1] + 1e-9))

    @staticmethod
    def _locate(axis, x):
        position = (x - axis[0]) / (axis[1] - axis[0])
        index = np.minimum(np.maximum(np.floor(position), 0), len(axis) - 2).astype(int)
        return index, np.minimum(np.maximum(position - index, 0.0), 1.0)

    def at(self, names, vgs, vds, vsb):
        """Per-finger quantities; points outside the table are held at its edge, so callers mask them."""
        ib, fb = self._locate(self.vsb, vsb)
        idd, fd = self._locate(self.vds, vds)
        ig, fg = self._locate(self.vgs, vgs)
        base = ib * self.strides[0] + idd * self.strides[1] + ig
        weights = ((1 - fb, fb), (1 - fd, fd), (1 - fg, fg))
        values = {name: 0.0 for name in names}
        for db, dd, dg, offset in self.offsets:
            weight = weights[0][db] * weights[1][dd] * weights[2][dg]
            index = base + offset
            for name in names:
                values[name] = values[name] + weight * self.flat[name][index]
        return values

    def bias(self, vs1, voc, vic, vdd):
        """|VGS|, |VDS| and |VSB| of the pair for a source at vs1 (equation 3, n-well on VDD)."""
        return vs1 - vic, vs1 - voc, vdd - vs1

    def span(self, voc, vic, vdd):
        """The range of VS1 that keeps VGS, VDS and VSB inside the table."""
        low = np.maximum(np.maximum(vic + self.vgs[0], voc + self.vds[0]), vdd - self.vsb[-1])
        high = np.minimum(np.minimum(vic + self.vgs[-1], voc + self.vds[-1]), vdd - self.vsb[0])
        return low, high


# SOLVING EQUATION 3
# states of a solved point
HELD, TRIODE, OUTSIDE = 0, 1, 2
STATES = {HELD: "held", TRIODE: "triode", OUTSIDE: "outside"}


def solve_current(plane, current, voc, vic, vdd):
    """VS1 at which one finger carries current (A) with its drain at voc.

    The current rises with VS1 on every axis (VGS and VDS up, VSB down), so a
    bracketed search holds VGS, VDS and VSB consistent at once (equation 3).
    A current below the table at its least |VDS1| (20 mV) marks deep triode;
    one that needs VS1 past VDD, or VGS below the table, is outside it.
    """
    current, voc = np.broadcast_arrays(np.asarray(current, float), np.asarray(voc, float))
    low, high = plane.span(voc, vic, vdd)
    low, high = np.broadcast_to(low, voc.shape).copy(), np.broadcast_to(high, voc.shape).copy()
    status = np.full(voc.shape, HELD)
    status[low > high] = OUTSIDE
    high = np.maximum(high, low)
    target = np.log(np.maximum(current, 1e-30))

    def error(vs1):
        return np.log(np.maximum(plane.at(["ID"], *plane.bias(vs1, voc, vic, vdd))["ID"], 1e-30)) - target

    # regula falsi on the log of the current, Illinois variant
    a, b = low, high
    fa, fb = error(a), error(b)
    drain_edge = np.isclose(low, voc + plane.vds[0])
    status[(status == HELD) & (fa > 0)] = np.where(drain_edge, TRIODE, OUTSIDE)[(status == HELD) & (fa > 0)]
    status[(status == HELD) & (fb < 0)] = OUTSIDE
    for _ in range(SEARCH_STEPS):
        with np.errstate(divide="ignore", invalid="ignore"):
            c = b - fb * (b - a) / (fb - fa)
        c = np.clip(np.where(np.isfinite(c), c, 0.5 * (a + b)), np.minimum(a, b), np.maximum(a, b))
        fc = error(c)
        flip = np.sign(fc) != np.sign(fb)
        a, fa = np.where(flip, b, a), np.where(flip, fb, 0.5 * fa)
        b, fb = c, fc
    return b, status


def solve_gmid(plane, gmids, vocs, vic, vdd, step=0.001):
    """VS1 at which the pair works at each gm/ID (rows) for each VOC (columns), at fixed VOC.

    gm/ID along VS1 rises out of triode and falls with VGS; we take the side
    above its peak, which has the larger |VDS1|. NaN where gm/ID is out of reach.
    """
    gmids = np.asarray(gmids, float)
    vocs = np.asarray(vocs, float)
    grid = np.arange(0.0, vdd + step / 2, step)
    vs1, voc = np.broadcast_arrays(grid[None, :], vocs[:, None])
    vgs, vds, vsb = plane.bias(vs1, voc, vic, vdd)
    inside = plane.inside(vgs, vds, vsb)
    values = plane.at(["GM", "ID"], vgs, vds, vsb)
    with np.errstate(divide="ignore", invalid="ignore"):
        curve = np.where(inside & (values["ID"] > 0), values["GM"] / values["ID"], np.nan)

    # the branch above the peak, made monotonic
    valid = np.isfinite(curve)
    peak = np.argmax(np.where(valid, curve, -np.inf), axis=1)
    position = np.arange(len(grid))[None, :]
    branch = np.where(position < peak[:, None], np.inf, np.where(valid, curve, -np.inf))
    branch = np.minimum.accumulate(branch, axis=1)
    branch[(position >= peak[:, None]) & ~valid] = -np.inf
    has_any = valid.any(axis=1)

    count = (branch[:, None, :] >= gmids[None, :, None]).sum(axis=2)
    upper = np.clip(count, 1, len(grid) - 1)
    before = np.take_along_axis(branch, upper - 1, axis=1)
    after = np.take_along_axis(branch, upper, axis=1)
    found = has_any[:, None] & (count >= 1) & (count <= len(grid) - 1) & np.isfinite(before) & np.isfinite(after)
    found &= (upper - 1) >= peak[:, None]
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(found, (before - gmids[None, :]) / (before - after), 0.0)
    result = grid[upper - 1] + np.clip(share, 0.0, 1.0) * step
    return np.where(found, result, np.nan).T


# CORNERS AND VIEWS
@dataclass(frozen=True)
class Load:
    length: float
    rl_typical: float
    resistors: dict
    cload: dict
    tracking: dict | None = None

    def ohms(self, corner, view):
        return self.resistors[corner].value(self.length, view)


# TRACKING TAIL
def tracking(req, planes, load, tails):
    """VSR, VOC1, the tail current and the tail gate of the tracking network at every corner and view.

    The OTA holds the replica pair device's drain at VSET, so its source VSR follows from
    its own current VSET / Rrep alone, and the main pair does not enter.
    """
    network = req.network
    vset = network.vset(req.vdd)
    tail = network.replica_tail
    found = {}
    for name, plane in planes.items():
        rl = np.array([load.ohms(name, view) for view in VIEWS])
        replica = vset / (network.replica_segments * rl)
        vsr, status = solve_current(plane, replica / network.replica.fingers, np.full(len(VIEWS), vset),
                                    req.vic, req.vdd)
        for index, view in enumerate(VIEWS):
            if status[index] != HELD:
                where = "in deep triode" if status[index] == TRIODE else "outside the table"
                raise common.NoDesignPoint(
                    f"the replica pair device ({network.replica.fingers} fingers) is {where} at {name} ({view} view) "
                    f"with VSET / Rrep = {replica[index] * 1e6:.2f} uA and its drain at VSET = {vset:.3f} V")
        voc = network.intercept(req.vdd) + network.slope * vsr
        replica_tail = replica + vsr / (network.track_segments * rl)
        vsg = tails[name].lookup("VGS", L=tail.l, VDS=req.vdd - vsr, VSB=0.0, ID_W=replica_tail / tail.fingers / tail.w)
        for index, view in enumerate(VIEWS):
            found[(name, view)] = {"vsr": float(vsr[index]), "voc": float(voc[index]),
                                   "itail": float(2 * network.scale * replica_tail[index]),
                                   "pbias": req.vdd - float(vsg[index])}
    return found


def operating_points(plane, load, corner, fingers, voc_typical, tail, vic, vdd):
    """The pair's operating point at one corner in both views, for arrays of fingers and tt VOC."""
    fingers = np.asarray(fingers, float)
    voc_typical = np.asarray(voc_typical, float)
    count = fingers.size
    rl = np.repeat([load.ohms(corner, view) for view in VIEWS], count)
    fingers = np.tile(fingers, len(VIEWS))
    voc_typical = np.tile(voc_typical, len(VIEWS))
    if tail == "tracking":
        voc = np.repeat([load.tracking[(corner, view)]["voc"] for view in VIEWS], count)
        current = voc / rl
    elif tail == "replica":
        voc = voc_typical
        current = voc / rl
    else:
        current = voc_typical / load.rl_typical
        voc = current * rl
    vs1, status = solve_current(plane, current / fingers, voc, vic, vdd)
    vgs, vds, vsb = plane.bias(vs1, voc, vic, vdd)
    q = plane.at(["ID", "GM", "GDS", "VDSAT", "CDD", "CDG"], vgs, vds, vsb)
    gm_id = q["GM"] / q["ID"]
    gds_id = q["GDS"] / q["ID"]
    gain = gm_id / (gds_id + 1.0 / voc)
    margin = vds - q["VDSAT"] - HEADROOM
    cload = load.cload[corner]
    capacitance = fingers * q["CDD"] + 0.5 * load.resistors[corner].capacitance(load.length) + cload
    # the output sees RL in parallel with the pair's drain, as the gain does
    resistance = 1.0 / (fingers * q["GDS"] + 1.0 / rl)
    pole = 1.0 / (2 * math.pi * resistance * capacitance)
    # The gate drives the output through the pair's own drain-gate transcapacitance, a
    # zero at gm / CDG that lifts the -3 dB point above the output pole by a third at ff_hot
    zero = q["GM"] / (2 * math.pi * q["CDG"])
    lift = 1.0 / pole**2 - 2.0 / zero**2
    with np.errstate(divide="ignore", invalid="ignore"):
        f3db = np.where(lift > 0, 1.0 / np.sqrt(np.where(lift > 0, lift, 1.0)), np.inf)
    joined = {"rl": rl, "voc": voc, "id": current, "vs1": vs1, "vgs": vgs, "vds": vds, "vsb": vsb,
              "vdsat": q["VDSAT"], "gm_id": gm_id, "gds_id": gds_id, "gain": gain, "margin": margin,
              "cload": np.full(rl.shape, cload), "c": capacitance, "pole": pole, "f3db": f3db, "status": status}
    if tail == "tracking":
        for key in ("vsr", "itail", "pbias"):
            joined[key] = np.repeat([load.tracking[(corner, view)][key] for view in VIEWS], count)
    points = {}
    for index, view in enumerate(VIEWS):
        part = slice(index * count, (index + 1) * count)
        points[view] = {"corner": corner, "view": view, **{key: value[part] for key, value in joined.items()}}
    return points


# CHOICE
MARGIN, GAIN = itemgetter(2), itemgetter(3)


@dataclass(frozen=True)
class Candidate:
    """One swept point: its sizes and, per corner and view, (corner, view, margin in mV, gain, state)."""
    gmid: float
    voc: float
    fingers: int
    current: float
    rows: tuple

    def holds(self, areq):
        return (self.worst_margin() >= 0 and min(map(GAIN, self.rows)) >= areq
                and all(row[4] == "held" for row in self.rows))

    def worst_margin(self):
        return min(map(MARGIN, self.rows))


def choose(candidates, areq):
    """The least current that holds everywhere; then the larger worst margin, fewer fingers, lower gm/ID."""
    held = [candidate for candidate in candidates if candidate.holds(areq)]
    if not held:
        return None
    return min(held, key=lambda c: (round(c.current, 15), -c.worst_margin(), c.fingers, c.gmid, c.voc))


def worst(rows, key=2):
    """The row of least value in column key (margin 2, gain 3), whichever order the rows come in."""
    return min(rows, key=lambda row: (row[key], row[0], row[1]))


def nearest(candidates, areq):
    """The failing candidate closest to holding: least headroom shortfall, then gain shortfall, then current."""
    def shortfall(candidate):
        headroom = max(0.0, -candidate.worst_margin())
        gain = max(0.0, max(areq - row[3] for row in candidate.rows))
        return round(headroom, 6), round(gain, 6), candidate.current, candidate.fingers, candidate.gmid
    return min(candidates, key=shortfall) if candidates else None


def largest_gain(candidates):
    """Of the candidates that hold the headroom at every row, the one whose least gain is largest, and that row."""
    best = None
    for candidate in candidates:
        if candidate.worst_margin() < 0 or any(row[4] != "held" for row in candidate.rows):
            continue
        least = min(map(GAIN, candidate.rows))
        if best is None or (least, -candidate.current) > (best[1][3], -best[0].current):
            best = (candidate, worst(candidate.rows, key=3))
    return best


# SWEEP
def sweep(req, planes, load, corners, everything=False):
    """Design at tt over the gm/ID and VOC sweep, then each point's margins and gains at every corner and view.

    The current is 2 VOC / RL at tt, so it rises with VOC, and the sweep stops after
    the first block of VOC values in which a point holds everywhere, unless told not to.
    """
    typical = planes[TYPICAL]
    if req.tail == "tracking":
        vocs = np.array([load.tracking[(TYPICAL, "kit")]["voc"]])
    elif req.voc is None:
        vocs = np.round(np.arange(VOC_SWEEP[0], VOC_SWEEP[1] + VOC_SWEEP[2] / 2, VOC_SWEEP[2]), 6)
    else:
        vocs = np.array([req.voc])
    low, high, step = req.gmid
    gmids = np.round(np.arange(low, high + step / 2, step), 6)
    info = {"gmids": gmids, "vocs": vocs}
    keys = [(corner.name, view) for corner in corners for view in VIEWS]
    names, views = [key[0] for key in keys], [key[1] for key in keys]
    candidates = []
    # lowest VOC values first, in growing blocks
    for start, stop in ((0, 12), (12, 36), (36, len(vocs))):
        column = vocs[start:stop]
        if not len(column):
            continue
        if req.fingers is None:
            gmid_grid, voc_grid, fingers = designed(req, typical, load, gmids, column)
        else:
            gmid_grid, voc_grid, fingers = pinned(req, typical, load, column)
        if not len(voc_grid):
            continue
        current = voc_grid / load.rl_typical

        # every corner and view once per distinct (fingers, VOC)
        pairs, back = np.unique(np.stack([fingers, np.round(voc_grid * 1e6).astype(int)]), axis=1,
                                return_inverse=True)
        back = np.ravel(back)
        margins, gains, states = [], [], []
        for corner in corners:
            points = operating_points(planes[corner.name], load, corner.name, pairs[0], pairs[1] * 1e-6,
                                      req.tail, req.vic, req.vdd)
            for view in VIEWS:
                point = points[view]
                status = point["status"]
                margins.append(np.where(status == OUTSIDE, -np.inf, point["margin"]))
                gains.append(np.where(status == HELD, point["gain"], 0.0))
                states.append(status)
        margins = (np.array(margins) * 1e3).T.tolist()
        gains = np.array(gains).T.tolist()
        states = [[STATES[value] for value in column] for column in np.array(states).T.tolist()]
        rows = [tuple(zip(names, views, margin, gain, state)) for margin, gain, state in zip(margins, gains, states)]
        gmid_list, voc_list, back_list = gmid_grid.tolist(), voc_grid.tolist(), back.tolist()
        finger_list, current_list = fingers.tolist(), (2 * current).tolist()
        fresh = [Candidate(gmid_list[i], voc_list[i], finger_list[i], current_list[i], rows[back_list[i]])
                 for i in range(len(voc_grid))]
        candidates += fresh
        if not everything and choose(fresh, req.areq) is not None:
            break
    return candidates, info


def designed(req, typical, load, gmids, vocs):
    """Each reachable gm/ID and VOC at tt, with the fingers its current density needs."""
    vs1 = solve_gmid(typical, gmids, vocs, req.vic, req.vdd)
    gmid_grid, voc_grid = np.meshgrid(gmids, vocs, indexing="ij")
    reached = np.isfinite(vs1)
    gmid_grid, voc_grid, vs1 = gmid_grid[reached], voc_grid[reached], vs1[reached]
    per_finger = typical.at(["ID"], *typical.bias(vs1, voc_grid, req.vic, req.vdd))["ID"]
    fingers = np.ceil(voc_grid / load.rl_typical / per_finger - 1e-9).astype(int)
    return gmid_grid, voc_grid, fingers


def pinned(req, typical, load, vocs):
    """Each VOC with the given fingers, and the gm/ID at tt that follows (NaN where tt has no point)."""
    current = vocs / load.rl_typical / req.fingers
    vs1, status = solve_current(typical, current, vocs, req.vic, req.vdd)
    values = typical.at(["GM", "ID"], *typical.bias(vs1, vocs, req.vic, req.vdd))
    gmid = np.where(status == HELD, values["GM"] / values["ID"], np.nan)
    return gmid, np.asarray(vocs, float), np.full(len(vocs), req.fingers)


# FAILURE
def described(point):
    gmid = "" if math.isnan(point.gmid) else f"gm/ID {point.gmid:.1f} S/A, "
    return f"{gmid}VOC {point.voc:.3f} V, {point.fingers} fingers"


def failure(req, candidates, corners, sweep_info):
    """Why no point holds: the corners without headroom, the gain short, or the corners that pull apart."""
    prefix = f"{DEVICE} has no design point"
    if req.tail == "tracking":
        what = f"the tracking tail's VOC ({sweep_info['vocs'][0]:.3f} V at {TYPICAL})"
    elif req.voc is None:
        what = f"every VOC from {VOC_SWEEP[0]:.3f} to {VOC_SWEEP[1]:.3f} V"
    else:
        what = f"VOC {req.voc:.3f} V"
    if req.fingers is not None:
        what += f" with {req.fingers} fingers"
    rule = f"VDSsat + {HEADROOM * 1e3:.0f} mV"
    if not candidates:
        gmids = sweep_info["gmids"]
        return (f"{prefix}: gm/ID {gmids[0]:g} to {gmids[-1]:g} S/A is out of reach at {TYPICAL} "
                f"for {what} with VIC {req.vic:g} V and VDD {req.vdd:g} V")

    # the best swept point at each corner and view on its own
    columns = zip(*{id(candidate.rows): candidate.rows for candidate in candidates}.values())
    best = {(column[0][0], column[0][1]): max(column, key=MARGIN) for column in columns}
    order = [corner.name for corner in corners]
    outside = [key for key, row in best.items() if row[4] == "outside"]
    if outside:
        names = [name for name in order if any(key[0] == name for key in outside)]
        return (f"{prefix}: at {', '.join(names)} the pair can't carry its current with VS1 inside the table "
                f"(VS1 above VDD {req.vdd:g} V or VGS below the table) at any swept point")
    short = [key for key, row in best.items() if row[2] < 0]
    if short:
        names = [name for name in order if any(key[0] == name for key in short)]
        corner, view, margin, _, state = worst([best[key] for key in short])
        bound = "at least " if state == "triode" else ""
        return (f"{prefix}: {what} leaves the pair in or near triode at {', '.join(names)}: |VDS1| short of "
                f"{rule} by {bound}{-margin:.0f} mV at {corner} ({view} view)")

    found = largest_gain(candidates)
    if found is None:
        point = nearest(candidates, req.areq)
        corner, view, margin, _, _ = worst(point.rows)
        return (f"{prefix}: no one set of sizes holds the headroom at every corner; the nearest "
                f"({described(point)}) has |VDS1| short of "
                f"{rule} by {-margin:.0f} mV at {corner} ({view} view)")
    point, (corner, view, _, gain, _) = found
    return (f"{prefix}: gain short of {req.areq:g} at {corner} ({view} view): at most {gain:.3f} with the headroom "
            f"held at every corner ({described(point)}), "
            f"{req.areq - gain:.3f} short")


# LOAD CAPACITANCE
def rcv2_load(path, corners):
    """RCV-2's pair from its sizes file: device, W, L and fingers, and the pair's bias at every corner."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"RCV-2 sizes file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
        pair = data["rcv2"]["pair"]
        dev, w, l, fingers = str(pair["dev"]), float(pair["w"]), float(pair["l"]), int(pair["fingers"])
        bias = {}
        for corner in corners:
            entry = data["rcv2"]["corner"][corner.name]
            bias[corner.name] = {key: float(entry[key + "1"]) for key in ("vgs", "vds", "vsb")}
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"RCV-2 sizes file {path} can't be read: {error}") from None
    except KeyError as error:
        raise ValueError(f"RCV-2 sizes file {path} has no {error.args[0]} where [rcv2.pair] dev, w, l, fingers "
                         f"and [rcv2.corner.NAME] vgs1, vds1, vsb1 are read") from None
    except (TypeError, ValueError) as error:
        raise ValueError(f"RCV-2 sizes file {path}: {error}") from None
    return {"dev": dev, "w": w, "l": l, "fingers": fingers}, bias, f"RCV-2 pair of {path}"


def cloads(req, corners, root, jobs):
    """The load of each output per corner, and a line that says where it came from."""
    if req.cload is not None:
        return {corner.name: req.cload for corner in corners}, f"{req.cload * 1e15:g} fF given"
    if req.rcv2:
        pair, bias, source = rcv2_load(req.rcv2, corners)
    else:
        pair = PLANNING_RCV2
        bias = {corner.name: PLANNING_BIAS for corner in corners}
        source = "planning RCV-2 pair"
    vsb = max(0.6, max(entry["vsb"] for entry in bias.values()))
    vdd = max(req.vdd, max(entry["vds"] for entry in bias.values()))
    found = common.tables(pair["dev"], pair["w"], pair["l"], corners, vdd, vsb, root, jobs)
    values = {}
    for corner in corners:
        entry = bias[corner.name]
        cgg = found[corner.name].lookup("CGG", L=pair["l"], VDS=entry["vds"], VSB=entry["vsb"], VGS=entry["vgs"])
        values[corner.name] = pair["fingers"] * float(cgg)
    line = (f"{source}, {pair['dev']} W {pair['w']:g} um L {pair['l']:g} um, {pair['fingers']} fingers, "
            f"CGG per corner")
    return values, line


# PRINTING
COLUMNS = [
    ("corner", "corner", ""), ("view", "view", ""), ("RL kOhm", "rl", "{:.2f}"), ("VOC V", "voc", "{:.3f}"),
    ("ID uA", "id", "{:.1f}"), ("gm/ID", "gm_id", "{:.1f}"), ("|VGS| V", "vgs", "{:.3f}"),
    ("VS1 V", "vs1", "{:.3f}"), ("VS1-VOC1 V", "vds", "{:.3f}"), ("VDSsat V", "vdsat", "{:.3f}"),
    ("margin mV", "margin", "{:.0f}"), ("gain", "gain", "{:.3f}"), ("f-3dB MHz", "f3db", "{:.0f}"),
    ("result", "result", ""),
]


def rows_of(points, areq):
    rows = []
    for point in points:
        row = {key: float(np.ravel(value)[0]) for key, value in point.items() if key not in ("corner", "view")}
        row.update(corner=point["corner"], view=point["view"])
        status = int(row["status"])
        faults = []
        if status == TRIODE:
            faults.append("deep triode")
        elif status == OUTSIDE:
            faults.append("VS1 outside the table")
        else:
            if row["margin"] < 0:
                faults.append("headroom")
            if row["gain"] < areq:
                faults.append("gain")
        row["result"] = "FAIL " + ", ".join(faults) if faults else "pass"
        rows.append(row)
    return rows


def printed(rows):
    shown = []
    for row in rows:
        line = dict(row)
        line.update(rl=row["rl"] / 1e3, id=row["id"] * 1e6, margin=row["margin"] * 1e3, f3db=row["f3db"] / 1e6)
        if row["status"] != HELD:
            for key in ("gm_id", "vgs", "vs1", "vds", "vdsat", "margin", "gain", "f3db"):
                line[key] = None
        shown.append(line)
    columns = COLUMNS
    if rows and "vsr" in rows[0]:
        columns = COLUMNS[:3] + [("VSR V", "vsr", "{:.3f}")] + COLUMNS[3:]
    return common.table(shown, columns)


def bandwidth_line(rows, corners):
    slow = {}
    for row in rows:
        if row["status"] == HELD and row["f3db"] < BANDWIDTH:
            slow.setdefault(row["corner"], []).append(row["view"])
    if not slow:
        return f"f-3dB at or above 0.7 x 500 Mb/s = {BANDWIDTH / 1e6:.0f} MHz at every corner and view (gates nothing)"
    parts = [f"{corner.name} ({', '.join(slow[corner.name])})" for corner in corners if corner.name in slow]
    return f"f-3dB below 0.7 x 500 Mb/s = {BANDWIDTH / 1e6:.0f} MHz at {', '.join(parts)} (gates nothing)"


def request_lines(req, corners, load, source):
    if req.tail == "tracking":
        voc = "VOC from the tracking tail"
    elif req.voc is not None:
        voc = f"VOC {req.voc:.3f} V at tt"
    else:
        voc = f"VOC swept {VOC_SWEEP[0]:.3f} to {VOC_SWEEP[1]:.3f} V at tt"
    low, high, step = req.gmid
    if req.fingers is None:
        fingers = f"gm/ID {low:g} to {high:g} S/A in steps of {step:g}"
    else:
        fingers = f"{req.fingers} fingers per side as given"
    lines = [
        f"RCV-1 request: {DEVICE} pair W {req.w:g} um L {req.l:g} um, n-well on VDD, Areq {req.areq:g}, {voc}",
        f"  {fingers}, VIC {req.vic:g} V, VDD {req.vdd:g} V, "
        f"{req.tail} tail, headroom |VDS1| >= VDSsat + {HEADROOM * 1e3:.0f} mV",
        f"  loads {LOAD} w {LOAD_W:g} um, {load.rl_typical / 1e3:.3f} kOhm at tt (kit view), "
        f"body {load.length:.3f} um; output load {source}",
    ]
    network = req.network
    if network is not None:
        lines += [
            f"  tracking tail: VSET = VDD x {network.set_tap}/{network.set_segments} = {network.vset(req.vdd):.3f} V "
            f"across {network.replica_segments} load segments by the replica pair device "
            f"({network.replica.fingers} fingers), VSR across {network.track_segments} segments, "
            f"tail {network.tail.fingers}:{network.replica_tail.fingers} {DEVICE} W {network.tail.w:g} um "
            f"L {network.tail.l:g} um",
            f"    VOC = {network.scale:g} x RL x (VSET / Rrep + VSR / Rtrack) = {network.intercept(req.vdd):.4f} V + "
            f"{network.slope:.4f} x VSR, with VSR from the replica pair device's own current",
            f"    not sized from the tables, written as given: switches {network.switch}, OTA pair {network.ota_pair}, "
            f"OTA load {network.ota_load}, OTA tail {network.ota_tail} on NB, Miller network of "
            f"{network.miller[0]} MIM units of {network.miller[1]:g} um and {network.miller[2]} load segment",
        ]
    lines.append(f"  corners {', '.join(corner.name for corner in corners)}, resistor views {', '.join(VIEWS)}")
    return lines


# SIZES FILE
def sizes_data(req, candidate, load, rows):
    data = {
        "tail": req.tail, "voc": candidate.voc, "vic": req.vic, "vdd": req.vdd, "areq": req.areq,
        "gm_id_tt": candidate.gmid,
        "pair": {"dev": DEVICE, "w": req.w, "l": req.l, "fingers": candidate.fingers, "well": "vdd"},
        "load": {"dev": LOAD, "w": LOAD_W, "length": load.length, "segments": 1, "rl_tt": load.rl_typical},
        "corner": {},
    }
    network = req.network
    keys = ("voc", "rl", "id", "vs1", "vgs", "vds", "vsb", "vdsat", "gm_id", "gds_id", "gain", "pole", "f3db", "cload")
    if network is not None:
        keys += ("vsr", "itail", "pbias")
        del data["tail"]
        data.update(tracking_data(req))
        data["corner"] = data.pop("corner")
    for row in rows:
        entry = data["corner"].setdefault(row["corner"], {})
        suffix = "_" + row["view"]
        for key in keys:
            entry[key + suffix] = row[key]
        entry["margin_mv" + suffix] = row["margin"] * 1e3
    return data


def tracking_data(req):
    network = req.network
    ota = {}
    for name, part in (("pair", network.ota_pair), ("load", network.ota_load), ("tail", network.ota_tail)):
        ota.update({f"{name}_dev": part.dev, f"{name}_w": part.w, f"{name}_l": part.l, f"{name}_fingers": part.fingers})
    tail, switch = network.tail, network.switch
    return {
        "tail": {"mode": "tracking", "dev": tail.dev, "w": tail.w, "l": tail.l, "fingers": tail.fingers,
                 "replica_fingers": network.replica_tail.fingers},
        "switch": {"dev": switch.dev, "w": switch.w, "l": switch.l, "fingers": switch.fingers},
        "replica": {"fingers": network.replica.fingers, "segments": network.replica_segments,
                    "track_segments": network.track_segments, "set_segments": network.set_segments,
                    "set_tap": network.set_tap, "vset": network.vset(req.vdd)},
        "ota": ota,
        "compensation": {"mim_units": network.miller[0], "mim_side": network.miller[1],
                         "zero_segments": network.miller[2]},
    }


# CHECK
def check_deck(req, corner, header, load, fingers, row):
    current = row["id"]
    cload = row["cload"]
    model = sky130.resistor(LOAD).model(LOAD_W)
    lines = [
        f"cabix size rcv1 check at {corner.name}",
        common.header(corner, header).rstrip(),
        f"Vdd vdd 0 {req.vdd:g}",
        f"Vic ic 0 {req.vic:g}",
        "Vp gp ic dc 0 ac 0.5",
        "Vn gn ic dc 0 ac 0.5 180",
        "Ip 0 op dc 0 ac 0",
        "In 0 on dc 0 ac 0 180",
        f"Itail vdd s dc {2 * current:.6e}",
        common.device("Xm1", "d1", "gp", "s", "vdd", DEVICE, req.w, req.l, fingers),
        common.device("Xm2", "d2", "gn", "s", "vdd", DEVICE, req.w, req.l, fingers),
        "Vd1 d1 op 0",
        "Vd2 d2 on 0",
        f"Xr1 op 0 0 {model} l={load.length:g}",
        f"Xr2 on 0 0 {model} l={load.length:g}",
        f"C1 op 0 {cload:.6e}",
        f"C2 on 0 {cload:.6e}",
        # one side of the pair held at the predicted bias, so that its current is a prediction too
        f"Vbias_gate bias_gate 0 {req.vic:g}",
        f"Vbias_source bias_source 0 {row['vs1']:.6f}",
        f"Vbias_drain bias_drain 0 {row['voc']:.6f}",
        common.device("Xbias", "bias_drain", "bias_gate", "bias_source", "vdd", DEVICE, req.w, req.l, fingers),
        # the xhigh_po voltage coefficient can mislead gmin stepping, so the main nodes are seeded
        f".nodeset v(s)={row['vs1']:.4f} v(op)={row['voc']:.4f} v(on)={row['voc']:.4f}",
        ".control",
        "set num_threads=1",
        "op",
        "let id1 = i(vd1)",
        "let id2 = i(vd2)",
        "let voc1 = v(op)",
        "let voc2 = v(on)",
        "let vs1 = v(s)",
        "let id_bias = abs(i(vbias_drain))",
        "print id1 id2 voc1 voc2 vs1 id_bias",
        "ac dec 50 1e5 1e11",
        "let differential = mag(v(op) - v(on))",
        "meas ac gain find differential at=1e6",
        "let edge = gain / sqrt(2)",
        "meas ac f3db when differential=$&edge fall=1",
        # the output pole alone, from the admittance of the outputs with the gates held
        "alter @vp[acmag] = 0",
        "alter @vn[acmag] = 0",
        "alter @ip[acmag] = 1",
        "alter @in[acmag] = 1",
        "ac lin 1 1e6 1e6",
        "let admittance = 1 / v(op)",
        "let pole = real(admittance) / (imag(admittance) / 1e6)",
        "print pole",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def string(name, top, bottom, segments, model, length, taps=None):
    """Load segments in series from top to bottom, each with its own heads; taps names nodes by segments below."""
    taps = taps or {}
    nodes = [top] + [taps.get(segments - index, f"{name}_{index}") for index in range(1, segments)] + [bottom]
    return [f"X{name}{index} {nodes[index]} {nodes[index + 1]} 0 {model} l={length:g}" for index in range(segments)]


def tracking_deck(req, corner, header, load, fingers, row):
    """The check deck with the whole tracking network in place of the ideal tail source."""
    network = req.network
    lines = check_deck(req, corner, header, load, fingers, row).splitlines()
    model = sky130.resistor(LOAD).model(LOAD_W)
    vset = network.vset(req.vdd)
    tail, replica_tail, switch = network.tail, network.replica_tail, network.switch
    ota_pair, ota_load, ota_tail = network.ota_pair, network.ota_load, network.ota_tail
    bias = [
        f"Ven en 0 {req.vdd:g}",
        "Venb enb 0 0",
        # NB from the receiver's reference, as a diode of the OTA tail's size
        f"Inb vdd nb {NB_CURRENT * ota_tail.fingers:.6e}",
        common.device("Xnb", "nb", "nb", "0", "0", ota_tail.dev, ota_tail.w, ota_tail.l, ota_tail.fingers),
        common.device("Xota_a", "ota_x", "vdr", "ota_t", "0", ota_pair.dev, ota_pair.w, ota_pair.l, ota_pair.fingers),
        common.device("Xota_b", "pbias", "vset", "ota_t", "0", ota_pair.dev, ota_pair.w, ota_pair.l,
                      ota_pair.fingers),
        common.device("Xota_c", "ota_x", "ota_x", "vdd", "vdd", ota_load.dev, ota_load.w, ota_load.l,
                      ota_load.fingers),
        common.device("Xota_d", "pbias", "ota_x", "vdd", "vdd", ota_load.dev, ota_load.w, ota_load.l,
                      ota_load.fingers),
        common.device("Xota_t", "ota_t", "nb", "0", "0", ota_tail.dev, ota_tail.w, ota_tail.l, ota_tail.fingers),
        "Vtail vdd tail_source 0",
        common.device("Xtail", "td", "pbias", "tail_source", "vdd", DEVICE, tail.w, tail.l, tail.fingers),
        common.device("Xtail_replica", "vsr", "pbias", "vdd", "vdd", DEVICE, replica_tail.w, replica_tail.l,
                      replica_tail.fingers),
        common.device("Xswitch_on", "s", "enb", "td", "vdd", DEVICE, switch.w, switch.l, switch.fingers),
        common.device("Xswitch_off", "0", "en", "td", "vdd", DEVICE, switch.w, switch.l, switch.fingers),
        # the replica's gate is VREF, held here at its DC level so that only the pair sees the drive
        common.device("Xreplica", "vdr", "ic", "vsr", "vdd", DEVICE, req.w, req.l, network.replica.fingers),
        *string("rep", "vdr", "0", network.replica_segments, model, load.length),
        *string("track", "vsr", "0", network.track_segments, model, load.length),
        *string("set", "vdd", "0", network.set_segments, model, load.length, {network.set_tap: "vset"}),
        f"Xmiller pbias zc sky130_fd_pr__cap_mim_m3_1 W={network.miller[1]:g} L={network.miller[1]:g} "
        f"MF={network.miller[0]}",
        *string("zero", "zc", "vdr", network.miller[2], model, load.length),
    ]
    tail_line = next(index for index, line in enumerate(lines) if line.startswith("Itail "))
    lines[tail_line:tail_line + 1] = bias
    seed = next(index for index, line in enumerate(lines) if line.startswith(".nodeset"))
    lines[seed] += (f" v(vsr)={row['vsr']:.4f} v(vdr)={vset:.4f} v(vset)={vset:.4f} v(pbias)={row['pbias']:.4f}"
                    f" v(td)={min(row['vs1'] + 0.05, req.vdd):.4f}")
    show = lines.index("print id1 id2 voc1 voc2 vs1 id_bias")
    lines[show:show] = ["let vsr = v(vsr)", "let pbias = v(pbias)", "let itail = abs(i(vtail))",
                        "let vset = v(vset)", "let vdr = v(vdr)", "print vsr pbias itail vset vdr"]
    return "\n".join(lines)


def check(req, args, corners, load, fingers, rows):
    chosen = common.checked_corners(args, corners)
    kit = {row["corner"]: row for row in rows if row["view"] == "kit"}
    make = tracking_deck if req.network is not None else check_deck
    decks = {corner.name: make(req, corner, args.header, load, fingers, kit[corner.name]) for corner in chosen}
    results = common.simulate(decks, jobs=args.jobs)
    table = []
    for corner in chosen:
        got = results[corner.name]
        row = kit[corner.name]
        figures = [("gain", "gain", row["gain"], "gain"), ("id1 A", "current", row["id"], "id1"),
                   ("id at bias A", "current", row["id"], "id_bias"),
                   ("f-3dB Hz", "bandwidth", row["f3db"], "f3db"), ("pole Hz", "bandwidth", row["pole"], "pole"),
                   ("VOC1 V", "voltage", row["voc"], "voc1"),
                   ("VS1 V", "voltage", row["vs1"], "vs1")]
        if req.network is not None:
            figures += [("tail A", "current", row["itail"], "itail"), ("VSR V", "voltage", row["vsr"], "vsr"),
                        ("PBIAS V", "voltage", row["pbias"], "pbias"),
                        ("VSET V", "voltage", req.network.vset(req.vdd), "vset"),
                        ("VDR V", "voltage", req.network.vset(req.vdd), "vdr")]
        for figure, kind, predicted, key in figures:
            if key not in got:
                raise RuntimeError(f"check run at {corner.name} printed no {key}")
            table.append({"corner": corner.name, "figure": figure, "predicted": predicted, "simulated": got[key],
                          "error": common.error_pct(predicted, got[key]), "kind": kind})
    return common.check_table(table)


# RUN
def prepare(req, corners, root, jobs):
    """Tables, loads and output capacitance at every asked corner, and at tt where the design is made."""
    design = corners if any(c.name == TYPICAL for c in corners) else spec.corners([TYPICAL]) + list(corners)
    resistors = common.resistors(LOAD_W, design, root, jobs)
    typical = resistors[TYPICAL]
    length = round(typical.length(req.rl, "kit") / sky130.GRID) * sky130.GRID
    shortest = sky130.resistor(LOAD).shortest
    if length < shortest:
        raise ValueError(f"--rl {req.rl:g} Ohm needs a {LOAD} w {LOAD_W:g} body of {length:.3f} um, "
                         f"below the shortest {shortest:g} um")
    tables = common.tables(DEVICE, req.w, req.l, design, req.vdd, req.vdd, root, jobs)
    planes = {name: Plane(table, req.l) for name, table in tables.items()}
    capacitance, source = cloads(req, design, root, jobs)
    load = Load(length, typical.value(length, "kit"), resistors, capacitance)
    if req.network is not None:
        tail = req.network.tail
        tails = common.tables(DEVICE, tail.w, tail.l, design, req.vdd, req.vdd, root, jobs)
        load = replace(load, tracking=tracking(req, planes, load, tails))
    return planes, load, source


def evaluate(req, planes, load, corners, candidate):
    points = []
    for corner in corners:
        both = operating_points(planes[corner.name], load, corner.name, [candidate.fingers], [candidate.voc],
                                req.tail, req.vic, req.vdd)
        points += [both[view] for view in VIEWS]
    return rows_of(points, req.areq)


@dataclass
class Result:
    lines: list
    chosen: Candidate | None
    rows: list
    load: Load
    message: str | None
    candidates: list
    typical: str


def size(req, corners, root=common.LUT_ROOT, jobs=None):
    """Sweep and choose; with no design point, the best point of the typical corner and the reason."""
    planes, load, source = prepare(req, corners, root, jobs)
    candidates, info = sweep(req, planes, load, corners)
    lines = request_lines(req, corners, load, source)
    typical = TYPICAL if any(corner.name == TYPICAL for corner in corners) else corners[0].name
    chosen = choose(candidates, req.areq)
    if chosen is not None:
        rows = evaluate(req, planes, load, corners, chosen)
        return Result(lines, chosen, rows, load, None, candidates, typical)

    message = failure(req, candidates, corners, info)
    shared = {}
    local = []
    for candidate in candidates:
        rows = shared.get(id(candidate.rows))
        if rows is None:
            rows = shared[id(candidate.rows)] = tuple(row for row in candidate.rows if row[0] == typical)
        local.append(Candidate(candidate.gmid, candidate.voc, candidate.fingers, candidate.current, rows))
    best = choose(local, req.areq) or nearest(local, req.areq)
    if best is None:
        return Result(lines, None, [], load, message, candidates, typical)
    best = candidates[next(index for index, point in enumerate(local) if point is best)]
    rows = evaluate(req, planes, load, corners, best)
    return Result(lines, best, rows, load, message, candidates, typical)


def run(args, argv):
    req = request(args)
    corners = common.corners_of(args)
    result = size(req, corners, args.lut, args.jobs)
    chosen, rows, load = result.chosen, result.rows, result.load
    print("\n".join(result.lines))
    print()
    if result.message is not None:
        if rows:
            print(f"best point of {result.typical}: {described(chosen)} per side")
            print(printed(rows))
        raise common.NoDesignPoint(result.message)

    print(printed(rows))
    print()
    print(bandwidth_line(rows, corners))
    print()
    print(f"pair   {DEVICE} W {req.w:g} um L {req.l:g} um, {chosen.fingers} fingers per side, n-well on VDD, "
          f"gm/ID {chosen.gmid:.1f} S/A at design")
    print(f"loads  {LOAD} w {LOAD_W:g} um, one segment per side, body {load.length:.3f} um, "
          f"{load.rl_typical / 1e3:.3f} kOhm at tt (kit view)")
    print(f"tail   {req.tail}, VOC {chosen.voc:.3f} V at tt, 2 x {chosen.current / 2 * 1e6:.2f} uA at tt (kit view), "
          f"VDD - VS1 at least {req.vdd - max(row['vs1'] for row in rows):.3f} V")
    if req.network is not None:
        network = req.network
        vocs = [row["voc"] for row in rows]
        print(f"       {network.tail} and a replica tail of {network.replica_tail.fingers}, VOC {min(vocs):.3f} to "
              f"{max(vocs):.3f} V over the corners and views")
        print(f"       replica pair device {DEVICE} W {req.w:g} um L {req.l:g} um x {network.replica.fingers}, "
              f"{network.replica_segments} + {network.track_segments} + {network.set_segments} load segments")

    # A check that can't run raises before the sizes file is written
    if args.check:
        print()
        print(check(req, args, corners, load, chosen.fingers, rows))
    written = common.write_sizes(args.out or common.default_out("rcv1"), "rcv1", sizes_data(req, chosen, load, rows),
                                 argv)
    print(f"sizes  {written}")
    return 0
