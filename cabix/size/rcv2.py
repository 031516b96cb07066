import math
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from cabix import spec
from cabix.lut.table import LutError
from cabix.pdk import sky130
from cabix.size import common

STAGE = "rcv2"
VDD = 1.2
HEADROOM = 0.05
SHARE = 0.7
STEP = 0.5
GM3_LOW = 4.0
GM3_STEP = 0.5
HOT = 100.0
TRIES = 40
SLACK = 0.9
STEPPING = ("ID", "GM", "GDS", "GMB")

# The native pair's source sits up to about 0.6 V above its body at ff_hot
PAIR_VSB = 0.9

# Finding 3's tail current, against which the gm/ID that a load needs is printed
BUDGET = 40e-6

# NB carries 5 uA a finger of nfet_01v8 W 2 um L 1 um, from IBIAS in the receiver
NB_CURRENT = 5e-6
SWITCH_DEVICE = "nfet_01v8"
SWITCH_SIZE = (2.0, 0.15, 1)

# The output stage's PMOS and NMOS take these shares of the mirror's and the tail's fingers,
# so that it carries a quarter of one side's current and trips at RCV-2's balanced output
STAGE_SHARES = (4, 8)


@dataclass(frozen=True)
class Part:
    dev: str
    w: float
    l: float

    def __str__(self):
        return f"{self.dev} W {self.w:g} um L {self.l:g} um"


@dataclass(frozen=True)
class Topology:
    name: str
    pair: str
    mirror: Part
    tail: Part
    flipped: bool
    body: str = "rail"


# A PMOS pair is the NMOS stage upside down, its ladder measured down from VDD. Its n-well
# sits on its common source as finding 1 has it, or on VDD (--well vdd), where the body
# effect raises |VGS1| as VSB does for the NMOS pairs on VSS.
TOPOLOGIES = {
    "native": Topology("native", "nfet_03v3_nvt", Part("pfet_01v8_lvt", 2.0, 0.5), Part("nfet_01v8", 2.0, 1.0), False),
    "lvt": Topology("lvt", "nfet_01v8_lvt", Part("pfet_01v8_lvt", 2.0, 0.5), Part("nfet_01v8", 2.0, 1.0), False),
    "complementary": Topology("complementary", "pfet_01v8_lvt", Part("nfet_01v8_lvt", 2.0, 0.5),
                              Part("pfet_01v8_lvt", 2.0, 1.0), True, "source"),
}


@dataclass(frozen=True)
class Request:
    areq: float
    cl: float
    bitrate: float
    gmid: tuple
    gmid3: float
    tail_gmid: float
    imax: float
    w: float
    l: float
    mirror_l: float | None = None
    mirror_fingers: int | None = None
    tail_fingers: int | None = None
    nb: float = NB_CURRENT
    switch: tuple = SWITCH_SIZE

    @property
    def current(self):
        """The current per side that the tail's fingers on NB fix, or None where it is sized."""
        return None if self.tail_fingers is None else self.nb * self.tail_fingers / 2

    @property
    def bandwidth(self):
        return SHARE * self.bitrate


@dataclass(frozen=True)
class Row:
    corner: object
    view: str
    vic: float

    @property
    def name(self):
        return self.corner.name if self.view == "kit" else f"{self.corner.name} {self.view}"


# ARGUMENTS
def add_arguments(parser):
    parser.add_argument("--areq", required=True, help="least gain at every corner")
    parser.add_argument("--cl", required=True, help="load on the output, e.g. 20f")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--vic", help="input common mode in V at every corner (default 0.31, RCV-1's VOC)")
    source.add_argument("--rcv1", help="RCV-1 sizes file; its voc_kit and voc_tempco per corner set the common mode")
    parser.add_argument("--imax", help="cap on the tail current of both sides, e.g. 40u")
    parser.add_argument("--topology", choices=tuple(TOPOLOGIES), default="native",
                        help="native pair (default), LVT NMOS pair, or PMOS pair with an NMOS mirror")
    parser.add_argument("--well", choices=("source", "vdd"),
                        help="n-well of the complementary stage's PMOS pair (default source)")
    parser.add_argument("--l", default="0.9", help="pair L in um (default 0.9)")
    parser.add_argument("--w", default="4.0", help="pair W per finger in um (default 4.0)")
    parser.add_argument("--gmid", default="10:20", help="gm1/ID sweep in S/A, LOW:HIGH[:STEP] (default 10:20:0.5)")
    parser.add_argument("--gmid3", help="mirror gm3/ID in S/A (default: where gds3/ID is least, then swept)")
    parser.add_argument("--gmid-tail", default="12", help="tail gm/ID in S/A at tt, setting its fingers (default 12)")
    parser.add_argument("--bitrate", default="500e6", help="bit rate in b/s; the stage needs 0.7 times it as bandwidth")
    parser.add_argument("--mirror-l", help="mirror L in um (default 0.5)")
    parser.add_argument("--mirror-fingers", help="mirror fingers per side (default: from gm3/ID); needs --tail-fingers")
    parser.add_argument("--tail-fingers", help="tail fingers on NB, which fix the current (default: from --gmid-tail)")
    parser.add_argument("--nb", help="current of one tail finger on NB, with --tail-fingers (default 5u)")
    parser.add_argument("--switch", help=f"W:L:FINGERS of each EN steering switch, {SWITCH_DEVICE}, not sized "
                                         f"(default 2:0.15:1)")


def request_of(args):
    low, high, *step = common.span(args.gmid, "--gmid")
    if low <= 0:
        raise ValueError(f"--gmid {args.gmid} must be above zero")
    step = step[0] if step else STEP
    grid = tuple(float(value) for value in np.round(np.arange(low, high + step / 2, step), 6))
    w = common.positive(args.w, "--w")
    l = common.positive(args.l, "--l")
    mirror_fingers = tail_fingers = None
    if args.tail_fingers is not None:
        tail_fingers = common.count(args.tail_fingers, "--tail-fingers")
    if args.mirror_fingers is not None:
        mirror_fingers = common.count(args.mirror_fingers, "--mirror-fingers")
        if tail_fingers is None:
            raise ValueError("--mirror-fingers needs --tail-fingers, whose fingers on NB fix the current")
    for name, value, share in (("--mirror-fingers", mirror_fingers, STAGE_SHARES[0]),
                               ("--tail-fingers", tail_fingers, STAGE_SHARES[1])):
        if value is not None and value % share:
            raise ValueError(f"{name} {value}: the output stage takes 1/{share} of them, so they must be a "
                             f"multiple of {share}")
    nb = NB_CURRENT
    if args.nb is not None:
        if tail_fingers is None:
            raise ValueError("--nb sets the tail's current with --tail-fingers; give both")
        nb = common.positive(args.nb, "--nb")
    switch = SWITCH_SIZE
    if args.switch is not None:
        parts = args.switch.split(":")
        if len(parts) != 3:
            raise ValueError(f"--switch {args.switch!r} is not W:L:FINGERS")
        switch = (common.positive(parts[0], "--switch"), common.positive(parts[1], "--switch"),
                  common.count(parts[2], "--switch"))
        sky130.check_size(SWITCH_DEVICE, switch[0], switch[1])
    return Request(
        areq=common.positive(args.areq, "--areq"),
        cl=common.positive(args.cl, "--cl"),
        bitrate=common.positive(args.bitrate, "--bitrate"),
        gmid=grid,
        gmid3=common.positive(args.gmid3, "--gmid3") if args.gmid3 is not None else None,
        tail_gmid=common.positive(args.gmid_tail, "--gmid-tail"),
        imax=common.positive(args.imax, "--imax") if args.imax is not None else None,
        w=w, l=l,
        mirror_l=common.positive(args.mirror_l, "--mirror-l") if args.mirror_l is not None else None,
        mirror_fingers=mirror_fingers, tail_fingers=tail_fingers,
        nb=nb, switch=switch)


def topology_of(args, request=None):
    topology = TOPOLOGIES[args.topology]
    if args.well:
        if not topology.flipped:
            raise ValueError("--well sets the n-well of a PMOS pair; only --topology complementary has one")
        topology = replace(topology, body="rail" if args.well == "vdd" else "source")
    if request is not None and request.mirror_l is not None:
        topology = replace(topology, mirror=replace(topology.mirror, l=request.mirror_l))
        sky130.check_size(topology.mirror.dev, topology.mirror.w, topology.mirror.l)
    return topology


def common_modes(args, corners):
    """Input common mode per corner: RCV-1's output in the kit view, and in the tempco view where it differs."""
    if not args.rcv1:
        vic = common.quantity(args.vic if args.vic is not None else "0.31", "--vic")
        if not 0 <= vic <= VDD:
            raise ValueError(f"--vic {vic:g} V is not between 0 and {VDD} V")
        return [Row(corner, "kit", vic) for corner in corners]
    path = Path(args.rcv1)
    if not path.is_file():
        raise ValueError(f"--rcv1 {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"--rcv1 {path} is not a sizes file: {error}") from None
    table = data.get("rcv1", {}).get("corner") if isinstance(data.get("rcv1"), dict) else None
    if not isinstance(table, dict):
        raise ValueError(f"--rcv1 {path} has no [rcv1.corner.*] tables")
    rows = []
    for corner in corners:
        entry = table.get(corner.name)
        if not isinstance(entry, dict):
            raise ValueError(f"--rcv1 {path} has no [rcv1.corner.{corner.name}]")
        values = {}
        for view in ("kit", "tempco"):
            value = entry.get(f"voc_{view}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= VDD:
                raise ValueError(f"--rcv1 {path}: [rcv1.corner.{corner.name}] voc_{view} = {value!r} "
                                 f"is not a voltage between 0 and {VDD} V")
            values[view] = float(value)
        rows.append(Row(corner, "kit", values["kit"]))
        if abs(values["tempco"] - values["kit"]) > 1e-6:
            rows.append(Row(corner, "tempco", values["tempco"]))
    return rows


# CHOICES
def least_current(currents, holds):
    """Index of the least current among the candidates that hold, or None."""
    best = None
    for index, (current, good) in enumerate(zip(currents, holds)):
        if good and math.isfinite(current) and (best is None or current < currents[best]):
            best = index
    return best


def worst(margins):
    """Index of the least margin; the first of equal ones."""
    best = None
    for index, margin in enumerate(margins):
        if best is None or margin < margins[best]:
            best = index
    return best


# TABLE POINTS
def points(table, l, vds, vgs, vsb, names=None):
    """Stored quantities per finger at arrays of VDS, VGS and VSB."""
    vds, vgs, vsb = (np.atleast_1d(value) for value in np.broadcast_arrays(vds, vgs, vsb))
    return table.values(l, vds, vsb, vgs, names)


def newton(evaluate, start, target, lower, upper):
    """VGS where the current per finger meets target, by Newton steps on log ID; missed where none is in range.

    evaluate(vgs, index, names) gives quantities of the elements named by index at those VGS.
    """
    target = np.atleast_1d(np.asarray(target, dtype=float))
    vgs = np.clip(np.broadcast_to(np.asarray(start, dtype=float), target.shape).copy(), lower, upper)
    good = np.isfinite(target) & (target > 0)
    vgs[~good] = lower
    every = np.arange(len(vgs))
    found = evaluate(vgs, every, STEPPING)
    active = good.copy()
    for _ in range(40):
        error = np.log(target / np.maximum(found["ID"], 1e-30))
        stuck = ((vgs <= lower) & (error < 0)) | ((vgs >= upper) & (error > 0))
        active &= (np.abs(error) > 1e-6) & ~stuck
        if not np.any(active):
            break
        index = np.flatnonzero(active)
        slope = found["SLOPE"][index] / np.maximum(found["ID"][index], 1e-30)
        vgs[index] = np.clip(vgs[index] + np.clip(error[index] / np.maximum(slope, 1e-3), -0.1, 0.1), lower, upper)
        update = evaluate(vgs[index], index, STEPPING)
        for name, values in update.items():
            found[name][index] = values
    found = evaluate(vgs, every, None)
    error = np.log(target / np.maximum(found["ID"], 1e-30))
    return vgs, found, ~good | (np.abs(error) > 1e-4)


# STAGE
class Stage:
    """One topology's tables and its operating point at each corner for given currents per finger."""

    def __init__(self, topology, request, corners, root, jobs):
        self.topology = topology
        self.pair = Part(topology.pair, request.w, request.l)
        self.mirror = topology.mirror
        self.tail = topology.tail
        self.tables = {
            "pair": common.tables(self.pair.dev, self.pair.w, self.pair.l, corners, VDD, PAIR_VSB, root, jobs),
            "mirror": common.tables(self.mirror.dev, self.mirror.w, self.mirror.l, corners, VDD, root=root, jobs=jobs),
            "tail": common.tables(self.tail.dev, self.tail.w, self.tail.l, corners, VDD, root=root, jobs=jobs),
        }

    def vic(self, row):
        return VDD - row.vic if self.topology.flipped else row.vic

    # DEVICES
    def diode(self, corner, v, names=None):
        table = self.tables["mirror"][corner]
        found = points(table, self.mirror.l, v, v, 0.0, names)
        found["SLOPE"] = found["GM"] + found["GDS"]
        return found

    def ladder(self, corner, vic, v3, vgs, names=None):
        """The pair on equation 5: VT = VIC - VGS1, VSB1 = VT, VDS1 = VDD - |VGS3| - VT."""
        table = self.tables["pair"][corner]
        vsb_axis, vds_axis = table.axes["VSB"], table.axes["VDS"]
        vt = vic - vgs
        vds = VDD - v3 - vt
        vsb = np.clip(vt, vsb_axis[0], vsb_axis[-1]) if self.topology.body == "rail" else np.zeros(np.shape(vt))
        found = points(table, self.pair.l, np.clip(vds, vds_axis[0], vds_axis[-1]), vgs, vsb, names)
        found["SLOPE"] = (found["GM"] + found["GDS"] * (vds >= vds_axis[0])
                          + found["GMB"] * ((vt >= vsb_axis[0]) & (self.topology.body == "rail")))
        found.update(VGS=vgs, VT=vt, VDS=vds, INSIDE=(vds >= vds_axis[0]) & (vds <= vds_axis[-1]))
        return found

    def tail_at(self, corner, vt, vgs, names=None):
        table = self.tables["tail"][corner]
        axis = table.axes["VDS"]
        found = points(table, self.tail.l, np.clip(vt, axis[0], axis[-1]), vgs, 0.0, names)
        found["SLOPE"] = found["GM"]
        return found

    def bounds(self, name, corner):
        axis = self.tables[name][corner].axes["VGS"]
        return axis[0], axis[-1]

    # OPERATING POINT
    def operate(self, row, j1, j3, jt, start=None):
        """Bias of every candidate at one corner, from its currents per finger of pair, mirror and tail."""
        corner = row.corner.name
        vic = self.vic(row)
        j1, j3, jt = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float)) for value in (j1, j3, jt)))
        start = start or {}

        # The mirror depends on its own current only, which many candidates share
        low, high = self.bounds("mirror", corner)
        low = max(low, self.tables["mirror"][corner].axes["VDS"][0])
        shared, first, back = np.unique(j3, return_index=True, return_inverse=True)
        v3, mirror, missed3 = newton(lambda v, i, names: self.diode(corner, v, names),
                                     np.broadcast_to(start.get("V3", 0.5), j3.shape)[first], shared, low, high)
        v3, missed3 = v3[back], missed3[back]
        mirror = {name: values[back] for name, values in mirror.items()}

        low, high = self.bounds("pair", corner)
        low = max(low, vic - self.tables["pair"][corner].axes["VSB"][-1])
        vgs1, pair, missed1 = newton(lambda v, i, names: self.ladder(corner, vic, v3[i], v, names),
                                     start.get("VGS1", vic), j1, low, high)

        low, high = self.bounds("tail", corner)
        vgst, tail, missedt = newton(lambda v, i, names: self.tail_at(corner, pair["VT"][i], v, names),
                                     start.get("VGST", 0.5), jt, low, high)

        with np.errstate(divide="ignore", invalid="ignore"):
            gm1, gm3 = pair["GM"] / pair["ID"], mirror["GM"] / mirror["ID"]
            gds1, gds3 = pair["GDS"] / pair["ID"], mirror["GDS"] / mirror["ID"]
            paper = gm1 / (gds1 + gds3)
            # The tail node takes up the pair's common mode, so the mirror's loss is all
            # that equation 4 leaves out of the low-frequency gain
            gain = paper * (gm3 + gds3 / 2) / (gm3 + gds3)
            # Gate-to-drain capacitances seen from the output: the pair's gate moves against
            # the output by 1/(2A) of it, the mirror's gate by gm1/gm3 of that.
            c1 = pair["CDD"] + pair["CGD"] * 0.5 / gain
            c3 = mirror["CDD"] + mirror["CGD"] * 0.5 * (gm1 / gm3) / gain
        vt = pair["VT"]
        result = {
            "V3": v3, "VGS1": vgs1, "VGST": vgst, "VT": vt, "VDS1": pair["VDS"], "VIC": np.full(v3.shape, row.vic),
            "GM1_ID": gm1, "GM3_ID": gm3, "GDS1_ID": gds1, "GDS3_ID": gds3, "GAIN": gain, "GAIN4": paper,
            "K": gds1 + gds3, "C1": c1, "C3": c3, "CP": pair["CDD"], "CM": 2 * mirror["CGG"] + mirror["CDD"],
            "CIN": pair["CGG"], "J1": pair["ID"], "J3": mirror["ID"], "JT": tail["ID"],
            "PAIR": pair["VDS"] - pair["VDSAT"] - HEADROOM,
            "MIRROR": v3 - mirror["VDSAT"] - HEADROOM,
            "TAIL": vt - tail["VDSAT"] - HEADROOM,
            "VDSAT1": pair["VDSAT"], "VDSAT3": mirror["VDSAT"], "VDSATT": tail["VDSAT"],
            "INSIDE": pair["INSIDE"] & ~missed1 & ~missed3 & ~missedt,
        }
        return result

    def curve(self, row, v3):
        """The pair along equation 5 over the table's VGS axis at one corner."""
        corner = row.corner.name
        vic = self.vic(row)
        table = self.tables["pair"][corner]
        axis = table.axes["VGS"]
        vgs = axis[axis >= vic - table.axes["VSB"][-1] - 1e-9]
        v3, vgs = np.broadcast_arrays(np.atleast_1d(np.asarray(v3, dtype=float))[:, None], vgs[None, :])
        found = self.ladder(corner, vic, v3, vgs)
        with np.errstate(divide="ignore", invalid="ignore"):
            found["GM_ID"] = np.where(found["ID"] > 1e-15, found["GM"] / found["ID"], np.nan)
        return found


# ALGORITHM 2
def choose_gm3(stage, corner, grid):
    """Steps 4 and 5: the gm3/ID of the sweep where gds3/ID is least on average over the plausible |VDS3|."""
    table = stage.tables["mirror"][corner]
    axis = table.axes["VGS"]
    window = diode_voltages(stage, corner, np.array([grid[-1], grid[0]]))
    if not np.all(np.isfinite(window)):
        raise ValueError(f"{stage.mirror.dev} reaches no gm3/ID of {grid[0]:g} to {grid[-1]:g} S/A as a diode "
                         f"at {corner}")
    vds_axis = table.axes["VDS"]
    samples = vds_axis[(vds_axis >= window[0] - 1e-9) & (vds_axis <= window[1] + 1e-9)]
    if len(samples) == 0:
        samples = np.array([0.5 * (window[0] + window[1])])
    rows = []
    for vds in samples:
        found = table.values(stage.mirror.l, vds, 0.0, axis, ("ID", "GM", "GDS"))
        with np.errstate(divide="ignore", invalid="ignore"):
            rows.append(on_branch(found["GM"] / found["ID"], found["GDS"] / found["ID"], np.asarray(grid)))
    mean = np.nanmean(np.array(rows), axis=0)
    index = int(np.nanargmin(mean))
    return grid[index], tuple(window), mean[index]


def on_branch(gm_id, values, targets):
    """values where gm/ID takes each target, on the branch above the gm/ID peak; NaN off it."""
    finite = np.isfinite(gm_id) & np.isfinite(values)
    gm_id, values = gm_id[finite], values[finite]
    if len(gm_id) < 2:
        return np.full(len(targets), np.nan)
    start = int(np.argmax(gm_id))
    x, y = gm_id[start:][::-1], values[start:][::-1]
    keep = np.concatenate([[True], np.diff(np.maximum.accumulate(x)) > 0])
    x, y = x[keep], y[keep]
    if len(x) < 2:
        return np.full(len(targets), np.nan)
    return np.interp(targets, x, y, left=np.nan, right=np.nan)


def diode_voltages(stage, corner, gm3):
    table = stage.tables["mirror"][corner]
    v = table.axes["VGS"]
    v = v[(v >= table.axes["VDS"][0]) & (v <= table.axes["VDS"][-1])]
    found = stage.diode(corner, v)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(found["ID"] > 1e-15, found["GM"] / found["ID"], np.nan)
    return on_branch(gm_id, v, np.atleast_1d(gm3))


def tail_density(stage, row, vt, gmid):
    """The tail's current per finger at its gm/ID at the design corner, with VDS at the tail node."""
    table = stage.tables["tail"][row.corner.name]
    axis = table.axes["VDS"]
    vds = np.clip(np.atleast_1d(vt), axis[0], axis[-1])
    found = table.values(stage.tail.l, vds[:, None], 0.0, table.axes["VGS"][None, :], ("ID", "GM"))
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = found["GM"] / found["ID"]
    return np.array([on_branch(gm_id[index], found["ID"][index], np.array([gmid]))[0] for index in range(len(vds))])


def holds(request, op, gain="GAIN", slack=1.0):
    return (op["INSIDE"] & (op[gain] >= slack * request.areq) & (op["PAIR"] >= 0) & (op["MIRROR"] >= 0)
            & (op["TAIL"] >= 0))


def holds_row(request, op):
    return bool(holds(request, {key: np.atleast_1d(value) for key, value in op.items()})[0])


def response(op, current, n1, n3, cl):
    """Low-frequency gain and -3 dB frequency of the stage from its small-signal model.

    The nodes are the diode and the output; the tail node follows the pair's common mode and
    drops out. The diode node's capacitance adds the mirror's pole and zero, which the output
    pole alone misses.
    """
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        gd1, gd3 = op["GDS1_ID"] * current, op["GDS3_ID"] * current
        gm1, gm3 = op["GM1_ID"] * current, op["GM3_ID"] * current
        c_diode = n1 * op["CP"] + n3 * op["CM"]
        c_out = cl + n1 * op["C1"] + n3 * op["C3"]
        p, q = gd1 / 2 + gd3, 2 * (gm3 + gd3) + gd1
        d0 = p * q + gd1 * (gm3 - gd1 / 2)
        n0 = 2 * gm3 + gd3

        # |H(jw)|^2 = A0^2 / 2 is a quadratic in w^2
        e = 2 * c_out * c_diode
        b = (2 * p * c_diode + q * c_out) ** 2 - 2 * d0 * e - 2 * (c_diode * d0 / n0) ** 2
        root = np.sqrt(b * b + 4 * (e * d0) ** 2)
        x = np.where(b >= 0, 2 * d0 ** 2 / (b + root), (root - b) / (2 * e * e))
        return gm1 * n0 / d0, np.sqrt(x) / (2 * math.pi)


def need(request, op, j1, j3):
    """Least current per side that meets the bandwidth with fingers in proportion to it, inf past self-loading."""
    _, limit = response(op, 1.0, 1.0 / j1, 1.0 / j3, 0.0)
    reach = np.isfinite(limit) & (limit > request.bandwidth * (1 + 1e-9))
    low, high = np.full(np.shape(j1), math.log(1e-9)), np.full(np.shape(j1), math.log(10.0))
    for _ in range(36):
        middle = 0.5 * (low + high)
        current = np.exp(middle)
        _, bandwidth = response(op, current, current / j1, current / j3, request.cl)
        enough = bandwidth >= request.bandwidth
        high, low = np.where(enough, middle, high), np.where(enough, low, middle)
    return np.where(reach, np.exp(high), np.inf)


def whole(current, density):
    return np.ceil(np.asarray(current) / density * (1 - 1e-9)).astype(int)


def algorithm2(stage, request, row, gm3):
    """Steps 6 to 23 at one corner for every pair of gm1/ID and gm3/ID: densities, gain and least current."""
    corner = row.corner.name
    gm1 = np.asarray(request.gmid)
    gm3 = np.asarray(gm3, dtype=float)
    v3 = diode_voltages(stage, corner, gm3)
    reached = np.isfinite(v3)
    v3 = np.where(reached, v3, 0.5)
    j3 = stage.diode(corner, v3)["ID"]

    # Steps 7 to 11: equation 5 holds along each curve, so gm1/ID fixes VGS1 and VDS1
    found = stage.curve(row, v3)
    vgs1 = np.array([on_branch(found["GM_ID"][index], found["VGS"][index], gm1) for index in range(len(gm3))])
    grid1, grid3 = np.meshgrid(gm1, gm3)
    v3 = np.broadcast_to(v3[:, None], vgs1.shape).ravel()
    j3 = np.broadcast_to(j3[:, None], vgs1.shape).ravel()
    reached = (np.broadcast_to(reached[:, None], vgs1.shape) & np.isfinite(vgs1)).ravel()
    vgs1 = np.where(np.isfinite(vgs1), vgs1, found["VGS"][0, -1]).ravel()
    pair = stage.ladder(corner, stage.vic(row), v3, vgs1)
    j1 = pair["ID"]
    jt = tail_density(stage, row, pair["VT"], request.tail_gmid)
    op = stage.operate(row, j1, j3, jt, {"V3": v3, "VGS1": vgs1})
    op["INSIDE"] &= reached & np.isfinite(jt)

    # Self-loading, steps 22 and 23, on the output pole alone as the paper has it: fingers
    # follow the current and the current follows the fingers. Proportional fingers give the
    # least fixed point, and whole fingers move it up by a few steps.
    omega = 2 * math.pi * request.bandwidth
    spread = omega * (op["C1"] / j1 + op["C3"] / j3)
    with np.errstate(divide="ignore", invalid="ignore"):
        current = np.where(op["K"] > spread, omega * request.cl / (op["K"] - spread), np.inf)
    finite = np.isfinite(current) & op["INSIDE"]
    current = np.where(finite, current, np.inf)
    for _ in range(100):
        base = np.where(finite, current, 0.0)
        update = np.where(finite, omega * (request.cl + whole(base, j1) * op["C1"] + whole(base, j3) * op["C3"])
                          / op["K"], np.inf)
        if np.all(update[finite] <= current[finite] * (1 + 1e-12)):
            break
        current = np.maximum(update, current)
    return {"gm1": grid1.ravel(), "gm3": grid3.ravel(), "v3": v3, "j1": j1, "j3": j3, "jt": jt, "op": op,
            "current": current, "holds": holds(request, op, "GAIN4") & finite}


# HOLDING THE SIZES AT EVERY CORNER
@dataclass
class Design:
    current: float
    n1: int
    n3: int
    nt: int
    gm1: float
    gm3: float


def evaluate(stage, request, rows, design, starts=None):
    """The one set of sizes at every row: each device's current per finger is fixed, its bias follows the corner."""
    result = []
    for number, row in enumerate(rows):
        op = stage.operate(row, design.current / design.n1, design.current / design.n3,
                           2 * design.current / design.nt, starts[number] if starts else None)
        op = {key: value[0] for key, value in op.items()}
        cl_total = request.cl + design.n1 * op["C1"] + design.n3 * op["C3"]
        op["CL"] = cl_total
        op["BW1"] = op["K"] * design.current / (2 * math.pi * cl_total)
        op["GAIN"], op["BW"] = (float(value) for value in response(op, design.current, design.n1, design.n3,
                                                                    request.cl))
        op["ID"] = design.current
        op["HOLDS"] = holds_row(request, op) and op["BW"] >= request.bandwidth
        result.append(op)
    return result


def design_of(base, index, current):
    return Design(float(current), int(whole(current, base["j1"][index])), int(whole(current, base["j3"][index])),
                  int(whole(2 * current, base["jt"][index])), float(base["gm1"][index]), float(base["gm3"][index]))


# FIXED CURRENT
# The most pair fingers tried when the tail's fingers on NB fix the current
PAIR_FINGERS = 64


def fixed_current(stage, request, rows, mirror):
    """Every pair finger count at the current that the tail's fingers on NB fix, at every row at once."""
    current = request.current
    fingers = np.arange(1, PAIR_FINGERS + 1)
    ops = []
    for row in rows:
        op = stage.operate(row, current / fingers, current / mirror, 2 * current / request.tail_fingers)
        op["GAIN"], op["BW"] = response(op, current, fingers, mirror, request.cl)
        ops.append(op)
    return fingers, ops


def balanced(fingers, held, margin):
    """Index of the largest least margin among the counts that hold, the fewer fingers of equal ones; None if none."""
    best = None
    for index in range(len(fingers)):
        if held[index] and (best is None or (margin[index], -fingers[index]) > (margin[best], -fingers[best])):
            best = index
    return best


def nearest_count(fingers, ranks, sizes):
    """Index of the count nearest to holding: its hardest miss of the highest rank, then the least shortfall."""
    return min(range(len(fingers)), key=lambda index: (-ranks[index], sizes[index], fingers[index]))


def fixed_search(stage, request, rows, design_row, mirror):
    """The pair's fingers at the fixed current: the count that leaves the most margin on the nearer of gain and
    bandwidth at its worst row, or, where none holds, the count nearest to holding and its reason."""
    fingers, ops = fixed_current(stage, request, rows, mirror)
    with np.errstate(invalid="ignore"):
        held = np.all([holds(request, op) & (op["BW"] >= request.bandwidth) for op in ops], axis=0)
        margin = np.min([np.minimum(op["GAIN"] / request.areq, op["BW"] / request.bandwidth) for op in ops], axis=0)
    pick = balanced(fingers, held, margin)
    miss = None
    if pick is None:
        ranks, sizes = np.full(len(fingers), 4), np.zeros(len(fingers))
        with np.errstate(invalid="ignore"):
            for level, short in ((3, lambda op: request.bandwidth - op["BW"]),
                                 (2, lambda op: request.areq - op["GAIN"]),
                                 (1, lambda op: -np.minimum.reduce([op["PAIR"], op["MIRROR"], op["TAIL"]])),
                                 (0, lambda op: (~op["INSIDE"]).astype(float))):
                worst_short = np.nan_to_num(np.max([short(op) for op in ops], axis=0), nan=1.0)
                ranks = np.where(worst_short > 0, level, ranks)
                sizes = np.where(worst_short > 0, worst_short, sizes)
        pick = nearest_count(fingers, ranks, sizes)
    at_design = stage.operate(design_row, request.current / fingers[pick], request.current / mirror,
                              2 * request.current / request.tail_fingers)
    design = Design(request.current, int(fingers[pick]), int(mirror), int(request.tail_fingers),
                    float(at_design["GM1_ID"][0]), float(at_design["GM3_ID"][0]))
    table = evaluate(stage, request, rows, design)
    if not held[pick]:
        misses = fixed_misses(stage, request, rows, design, table)
        hardest = [found for found in misses if found[0] == ranks[pick]]
        miss = hardest[worst([-found[1] for found in hardest])][2]
    return design, table, miss


def fixed_misses(stage, request, rows, design, table):
    """Every miss of one whole design as (rank, size, text), with the bandwidth at its own current."""
    ops = [{key: np.atleast_1d(value) for key, value in op.items()} for op in table]
    found = [miss for miss in shortfalls(stage, request, rows, ops, 0) if miss[0] < 3]
    for row, op in zip(rows, table):
        if op["INSIDE"] and op["BW"] < request.bandwidth:
            short = request.bandwidth - op["BW"]
            found.append((3, short, f"{stage.pair.dev} pair at {row.name}: bandwidth {op['BW'] / 1e6:.0f} MHz into "
                                    f"{op['CL'] * 1e15:.1f} fF at {design.current * 1e6:.2f} uA per side "
                                    f"({design.n1} pair, {design.n3} mirror and {design.nt} tail fingers), "
                                    f"{short / 1e6:.0f} MHz short of {request.bandwidth / 1e6:.0f} MHz"))
    return found


def search(stage, request, rows, base):
    """Least current per side that holds at every row, over every candidate of the sweep.

    Whole fingers move each device off its density a little, so a candidate is judged on its
    gain as sized; the densities of the sweep only pass it on within SLACK of the gain asked.
    """
    j1, j3, jt = base["j1"], base["j3"], base["jt"]
    start = {"V3": base["v3"], "VGS1": base["op"]["VGS1"]}
    ops = [stage.operate(row, j1, j3, jt, start) for row in rows]
    for op in ops:
        op["INSIDE"] &= base["op"]["INSIDE"]
    level = base["op"]["INSIDE"].copy()
    for op in ops:
        level &= holds(request, op, slack=0.0)
    good = level.copy()
    for op in ops:
        good &= holds(request, op, slack=SLACK)

    # The current that the bandwidth needs, for the candidates whose bias holds
    currents = np.full(len(j1), np.inf)
    if np.any(level):
        currents[level] = np.max([need(request, {key: values[level] for key, values in op.items()}, j1[level],
                                       j3[level]) for op in ops], axis=0)
    tried = np.where(good, currents, np.inf)
    for _ in range(TRIES):
        index = least_current(list(tried), list(np.isfinite(tried)))
        if index is None:
            return None, ops, currents
        found = size_whole(stage, request, rows, base, index, currents[index], starts_of(ops, index))
        if found:
            return found, ops, currents
        tried[index] = np.inf
    return None, ops, currents


def starts_of(ops, index):
    return [{"V3": op["V3"][index], "VGS1": op["VGS1"][index], "VGST": op["VGST"][index]} for op in ops]


def size_whole(stage, request, rows, base, index, current, starts):
    """Whole fingers for one candidate; the current rises until every row meets the bandwidth."""
    for _ in range(30):
        design = design_of(base, index, current)
        table = evaluate(stage, request, rows, design, starts)
        if all(row["HOLDS"] for row in table):
            return design, table
        if not all(holds_row(request, row) for row in table):
            return None
        # The bandwidth grows slower than the current by the share of the load in CL_total
        short = max((request.bandwidth / row["BW"]) ** (row["CL"] / request.cl) for row in table)
        if not (np.isfinite(short) and short > 1):
            return None
        current *= short * (1 + 1e-4)
    return None


# REASONS
def shortfalls(stage, request, rows, ops, index):
    """Every figure that one candidate misses, as (rank, size, text); the lowest rank is the hardest miss."""
    found = []
    top = stage.topology
    pair, mirror, tail = stage.pair.dev, stage.mirror.dev, stage.tail.dev
    for row, op in zip(rows, ops):
        at = {key: float(np.atleast_1d(value)[index]) for key, value in op.items()}
        where = row.name
        if not at["INSIDE"]:
            found.append((0, 0.0, f"{pair} pair at {where}: the bias falls outside the tables "
                                  f"(VDS1 {at['VDS1']:.3f} V, VT {at['VT']:.3f} V)"))
            continue
        if at["TAIL"] < 0:
            node = ("VDD - VIC - |VGS1|" if top.flipped else "VIC - VGS1")
            vic = VDD - at["VIC"] if top.flipped else at["VIC"]
            parts = (f"{VDD:g} - {at['VIC']:.3f} - {at['VGS1']:.3f}" if top.flipped
                     else f"{vic:.3f} - {at['VGS1']:.3f}")
            found.append((1, -at["TAIL"], f"{tail} tail at {where}: {node} = {parts} = {at['VT']:.3f} V "
                                          f"against VDSsat + 50 mV = {at['VDSATT'] + HEADROOM:.3f} V, "
                                          f"{-at['TAIL'] * 1e3:.0f} mV short"))
        if at["PAIR"] < 0:
            if top.flipped:
                ladder = (f"|VDS1| = VIC + |VGS1| - VGS3 = {at['VIC']:.3f} + {at['VGS1']:.3f} - {at['V3']:.3f}")
            else:
                ladder = (f"VDS1 = VDD - |VGS3| - VIC + VGS1 = {VDD:g} - {at['V3']:.3f} - {at['VIC']:.3f} "
                          f"+ {at['VGS1']:.3f}")
            found.append((1, -at["PAIR"], f"{pair} pair at {where}: {ladder} = {at['VDS1']:.3f} V against "
                                          f"VDSsat + 50 mV = {at['VDSAT1'] + HEADROOM:.3f} V, "
                                          f"{-at['PAIR'] * 1e3:.0f} mV short"))
        if at["MIRROR"] < 0:
            found.append((1, -at["MIRROR"], f"{mirror} mirror at {where}: |VDS3| = {at['V3']:.3f} V against "
                                            f"VDSsat + 50 mV = {at['VDSAT3'] + HEADROOM:.3f} V, "
                                            f"{-at['MIRROR'] * 1e3:.0f} mV short"))
        if at["GAIN"] < request.areq:
            found.append((2, request.areq - at["GAIN"], f"{pair} pair at {where}: gain {at['GAIN']:.3f}, "
                                                        f"{request.areq - at['GAIN']:.3f} short of {request.areq:g} "
                                                        f"(gm1/ID {at['GM1_ID']:.1f} S/A)"))
        ceiling = float(response(at, 1.0, 1.0 / at["J1"], 1.0 / at["J3"], 0.0)[1])
        if not ceiling > request.bandwidth:
            found.append((3, request.bandwidth - ceiling,
                          f"{pair} pair at {where}: self-loading holds the bandwidth under {ceiling / 1e6:.0f} MHz "
                          f"at any current, {(request.bandwidth - ceiling) / 1e6:.0f} MHz short of "
                          f"{request.bandwidth / 1e6:.0f} MHz (gm1/ID {at['GM1_ID']:.1f} S/A)"))
    return found


def reason(stage, request, rows, ops, count):
    """The miss of the candidate that comes nearest to holding, at its worst row."""
    rank = np.full(count, 4)
    size = np.zeros(count)
    limit = lambda op: response(op, 1.0, 1.0 / op["J1"], 1.0 / op["J3"], 0.0)[1]
    for level, short in ((3, lambda op: np.maximum(request.bandwidth - limit(op), 0)),
                         (2, lambda op: np.maximum(request.areq - op["GAIN"], 0)),
                         (1, lambda op: np.maximum.reduce([-op["PAIR"], -op["MIRROR"], -op["TAIL"], np.zeros(count)])),
                         (0, lambda op: (~op["INSIDE"]).astype(float))):
        with np.errstate(invalid="ignore"):
            worst_short = np.nan_to_num(np.max([short(op) for op in ops], axis=0), nan=1.0)
        missed = worst_short > 0
        rank = np.where(missed, level, rank)
        size = np.where(missed, worst_short, size)
    candidates = [index for index in range(count) if rank[index] < 4]
    if not candidates:
        return None, "no candidate of the gm1/ID sweep could be evaluated"
    index = min(candidates, key=lambda index: (-rank[index], size[index]))
    misses = [miss for miss in shortfalls(stage, request, rows, ops, index) if miss[0] == rank[index]]
    return rank[index], misses[worst([-miss[1] for miss in misses])][2]


def largest_gain(stage, request, rows, base, ops, currents):
    """The largest gain as sized of the candidates that meet the rest, at its worst row."""
    loose = replace(request, areq=1e-9)
    rest = base["op"]["INSIDE"] & np.isfinite(currents)
    for op in ops:
        rest &= holds(loose, op)
    gains = np.min([op["GAIN"] for op in ops], axis=0)
    best = None
    for index in sorted(np.flatnonzero(rest), key=lambda index: -gains[index])[:5]:
        found = size_whole(stage, loose, rows, base, index, currents[index], starts_of(ops, index))
        if not found:
            continue
        design, table = found
        row = worst([op["GAIN"] for op in table])
        if best is None or table[row]["GAIN"] > best[0]:
            best = (table[row]["GAIN"], rows[row].name, design)
    if best is None:
        return None
    gain, where, design = best
    return (f"{stage.pair.dev} pair at {where}: gain {gain:.4f} as sized ({design.current * 1e6:.2f} uA per side, "
            f"gm1/ID {design.gm1:g}, gm3/ID {design.gm3:g} S/A), {request.areq - gain:.4f} short of {request.areq:g}; "
            f"no point of the sweep that meets the rest has more gain")


def ceilings(stage, rows, table):
    """Largest gm/ID of the pair along its bias ladder at each hot row."""
    result = []
    for row, op in zip(rows, table):
        if row.corner.temp < HOT:
            continue
        found = stage.curve(row, op["V3"])
        result.append((row.name, float(np.nanmax(np.where(found["INSIDE"], found["GM_ID"], np.nan)))))
    return result


# PRINTING
def print_table(rows, table, request, flipped=False):
    views = any(row.view != "kit" for row in rows)
    lines = []
    for row, op in zip(rows, table):
        misses = [name for name, bad in (("gain", op["GAIN"] < request.areq), ("bw", op["BW"] < request.bandwidth),
                                         ("pair", op["PAIR"] < 0), ("mirror", op["MIRROR"] < 0),
                                         ("tail", op["TAIL"] < 0), ("table", not op["INSIDE"])) if bad]
        lines.append({
            "corner": row.corner.name, "view": row.view, "vic": op["VIC"],
            "vt": VDD - op["VT"] if flipped else op["VT"], "vgs1": op["VGS1"],
            "vds1": op["VDS1"], "vgs3": op["V3"], "pair": op["PAIR"] * 1e3, "mirror": op["MIRROR"] * 1e3,
            "tail": op["TAIL"] * 1e3, "gm1": op["GM1_ID"], "gm3": op["GM3_ID"], "id": op["ID"] * 1e6,
            "gain": op["GAIN"], "bw": op["BW"] / 1e6, "cl": op["CL"] * 1e15,
            "holds": "yes" if not misses else "NO " + ",".join(misses),
        })
    names = ("VS V", "|VGS1| V", "|VDS1| V", "VGS3 V") if flipped else ("VT V", "VGS1 V", "VDS1 V", "|VGS3| V")
    columns = [("corner", "corner", "")] + ([("view", "view", "")] if views else []) + [
        ("VIC V", "vic", "{:.3f}"), (names[0], "vt", "{:.3f}"), (names[1], "vgs1", "{:.3f}"),
        (names[2], "vds1", "{:.3f}"), (names[3], "vgs3", "{:.3f}"), ("pair mV", "pair", "{:+.0f}"),
        ("mirror mV", "mirror", "{:+.0f}"), ("tail mV", "tail", "{:+.0f}"), ("gm1/ID", "gm1", "{:.2f}"),
        ("gm3/ID", "gm3", "{:.2f}"), ("ID uA", "id", "{:.2f}"), ("gain", "gain", "{:.2f}"),
        ("BW MHz", "bw", "{:.0f}"), ("CL fF", "cl", "{:.1f}"), ("holds", "holds", "")]
    print(common.table(lines, columns))


def paper_figures(table):
    gain = [100 * (op["GAIN4"] / op["GAIN"] - 1) for op in table]
    bandwidth = [100 * (op["BW1"] / op["BW"] - 1) for op in table]
    return (f"against the stage's small-signal model, equation 4 puts the gain {min(gain):+.1f} to {max(gain):+.1f} % "
            f"and the output pole alone puts the bandwidth {min(bandwidth):+.1f} to {max(bandwidth):+.1f} % off")


def describe(stage, design):
    return (f"pair {stage.pair} x {design.n1} fingers, mirror {stage.mirror} x {design.n3} fingers, "
            f"tail {stage.tail} x {design.nt} fingers, {design.current * 1e6:.2f} uA per side "
            f"(tail {2 * design.current * 1e6:.2f} uA)")


# SIZING ONE TOPOLOGY
@dataclass
class Outcome:
    stage: Stage
    choice: tuple
    base: dict
    tt_design: Design
    design: Design
    table: list
    ops: list
    reason: str
    pick: int
    tt_reason: str
    nearest: tuple = None


def size(stage, request, rows, design_row):
    """Algorithm 2 at tt with the paper's gm3/ID, then the least current that holds at every row."""
    if request.gmid3 is not None:
        if not np.isfinite(diode_voltages(stage, design_row.corner.name, request.gmid3)[0]):
            raise ValueError(f"--gmid3 {request.gmid3:g} S/A is out of reach of {stage.mirror.dev} as a diode "
                             f"at {design_row.corner.name}")
        choice = (request.gmid3, None, None)
        sweep = np.array([request.gmid3])
    else:
        choice = choose_gm3(stage, design_row.corner.name, request.gmid)
        top = request.gmid[-1]
        sweep = np.union1d(np.round(np.arange(GM3_LOW, top + GM3_STEP / 2, GM3_STEP), 6), [choice[0]])
    base = algorithm2(stage, request, design_row, sweep)
    paper = np.abs(base["gm3"] - choice[0]) < 1e-9
    pick = least_current(list(np.where(paper, base["current"], np.inf)), list(base["holds"] & paper))
    tt_design = tt_reason = None
    if pick is not None:
        tt_design = design_of(base, pick, base["current"][pick])
    else:
        only = {key: values[paper] for key, values in base["op"].items()}
        tt_reason = reason(stage, request, [design_row], [only], int(np.sum(paper)))[1]
    if request.current is not None:
        mirror = request.mirror_fingers
        if mirror is None:
            v3 = diode_voltages(stage, design_row.corner.name, choice[0])
            mirror = int(whole(request.current, stage.diode(design_row.corner.name, v3)["ID"])[0])
        design, table, miss = fixed_search(stage, request, rows, design_row, mirror)
        if miss is None:
            return Outcome(stage, choice, base, tt_design, design, table, None, None, pick, tt_reason)
        return Outcome(stage, choice, base, tt_design, None, None, None, miss, pick, tt_reason, (design, table))
    found, ops, currents = search(stage, request, rows, base)
    design, table = found if found else (None, None)
    why = None
    if not design:
        rank, why = reason(stage, request, rows, ops, len(base["j1"]))
        if rank == 2:
            why = largest_gain(stage, request, rows, base, ops, currents) or why
    return Outcome(stage, choice, base, tt_design, design, table, ops, why, pick, tt_reason)


def fallback(stage, request, rows, outcome):
    """The point to show when nothing holds: Algorithm 2's point at tt, or its candidate with the most headroom."""
    if outcome.nearest:
        design, table = outcome.nearest
        return (f"the design nearest to holding at the tail's {design.current * 1e6:.2f} uA per side "
                f"({design.n1} pair fingers), at every corner:", design, table)
    if outcome.tt_design:
        return ("Algorithm 2's point at tt, held at every corner:", outcome.tt_design,
                evaluate(stage, request, rows, outcome.tt_design))
    base = outcome.base
    paper = np.abs(base["gm3"] - outcome.choice[0]) < 1e-9
    op = base["op"]
    margin = np.minimum.reduce([op["PAIR"], op["TAIL"], op["MIRROR"]])
    index = int(np.argmax(np.where(paper & op["INSIDE"], margin, -np.inf)))
    finite = np.isfinite(base["current"][index])
    current = base["current"][index] if finite else BUDGET / 2
    design = design_of(base, index, current)
    at = (f"at {current * 1e6:.2f} uA per side" if finite
          else "at finding 3's 40 uA tail, as no current meets the bandwidth")
    heading = (f"the candidate of Algorithm 2 with the most headroom at tt (gm1/ID {design.gm1:g} S/A), {at}, "
               f"held at every corner:")
    return heading, design, evaluate(stage, request, rows, design)


# RUN
def run(args, argv):
    request = request_of(args)
    corners = common.corners_of(args)
    checked = common.checked_corners(args, corners)
    rows = common_modes(args, corners)
    design_corner = spec.corners(["tt"])[0]
    if any(row.corner.name == "tt" for row in rows):
        design_row = next(row for row in rows if row.corner.name == "tt" and row.view == "kit")
    else:
        design_row = common_modes(args, [design_corner])[0]
    needed = list(corners) + ([design_corner] if design_row.corner not in corners else [])
    topology = topology_of(args, request)
    stage = Stage(topology, request, needed, args.lut, args.jobs)

    outcome = size(stage, request, rows, design_row)
    print(f"cabix size rcv2: {topology.name} stage, gain >= {request.areq:g}, bandwidth >= "
          f"{request.bandwidth / 1e6:.0f} MHz ({SHARE:g} x {request.bitrate / 1e6:g} Mb/s) into "
          f"{request.cl * 1e15:g} fF, VDD {VDD:g} V, VIC {source_text(args, rows)}"
          + (f", tail current at most {request.imax * 1e6:g} uA" if request.imax else ""))
    if request.current is None:
        fingers = f"tail fingers set at gm/ID {request.tail_gmid:g} S/A at tt"
    else:
        given = "" if request.mirror_fingers is None else f", {request.mirror_fingers} mirror fingers"
        fingers = (f"{request.tail_fingers} tail fingers on NB at {request.nb * 1e6:g} uA each, "
                   f"{request.current * 1e6:g} uA per side{given}")
    print(f"devices: pair {stage.pair}, mirror {stage.mirror}, tail {stage.tail} ({fingers})")
    print_algorithm(outcome, request)

    design, table = outcome.design, outcome.table
    capped = design is not None and request.imax is not None and 2 * design.current > request.imax * (1 + 1e-9)
    native = topology.name == "native"
    shown = design
    if design is None or capped:
        heading, shown, table = fallback(stage, request, rows, outcome)
        print("\n" + heading)
    else:
        print()
    print_table(rows, table, request, topology.flipped)
    print(describe(stage, shown))
    if not topology.flipped:
        print(stage_line(stage, shown, rows, table))
    print(paper_figures(table))
    hot = ceilings(stage, rows, table)
    if native:
        print_ceilings(request, hot, request.imax or BUDGET)
        print_alternatives(request, rows, design_row, needed, args)
    # The point shown is checked even when it misses, so that its prediction can be judged
    if checked:
        print()
        print(common.check_table(check(stage, request, shown, table, rows, checked, args)))
    if design is None or capped:
        if request.imax is not None:
            raise common.NoDesignPoint(capped_reason(stage, request, hot, outcome))
        raise common.NoDesignPoint(f"no design point: {outcome.reason}")

    path = common.write_sizes(args.out or common.default_out(STAGE), STAGE,
                              sizes_data(stage, request, design, rows, table), argv)
    print(f"written {path}")
    return 0


def print_algorithm(outcome, request):
    gm3, window, least = outcome.choice
    if window:
        print(f"Algorithm 2, steps 4 and 5: gm3/ID {gm3:g} S/A, where gds3/ID is least ({least:.3f} S/A on average "
              f"over |VDS3| {window[0]:.2f} to {window[1]:.2f} V)")
    else:
        print(f"Algorithm 2, step 5: gm3/ID {gm3:g} S/A as given")
    base = outcome.base
    if outcome.tt_design:
        design, index = outcome.tt_design, outcome.pick
        op = base["op"]
        print(f"Algorithm 2 at tt: gm1/ID {design.gm1:g} S/A, VDS1 {op['VDS1'][index]:.3f} V, |VDS3| "
              f"{base['v3'][index]:.3f} V, gain {op['GAIN4'][index]:.2f} by equation 4, "
              f"{design.current * 1e6:.2f} uA per side, {design.n1} pair and {design.n3} mirror fingers")
    else:
        print(f"Algorithm 2 at tt: no gm1/ID of {request.gmid[0]:g} to {request.gmid[-1]:g} S/A holds with gm3/ID "
              f"{gm3:g} S/A; {outcome.tt_reason}")
    if outcome.design and request.current is not None:
        design = outcome.design
        print(f"held at every corner: {design.n1} pair fingers at the tail's {design.current * 1e6:.2f} uA per side "
              f"(gm1/ID {design.gm1:.1f} S/A at tt), the count with the most margin on the nearer of gain and "
              f"bandwidth")
    elif outcome.design:
        design = outcome.design
        swept = "" if request.gmid3 is not None else f", gm3/ID swept from {GM3_LOW:g} S/A"
        print(f"held at every corner: least current {design.current * 1e6:.2f} uA per side at gm1/ID {design.gm1:g} "
              f"and gm3/ID {design.gm3:g} S/A (the densities at tt{swept})")


def print_alternatives(request, rows, design_row, corners, args):
    for name in ("lvt", "complementary"):
        topology = TOPOLOGIES[name]
        stage = Stage(topology, request, corners, args.lut, args.jobs)
        outcome = size(stage, request, rows, design_row)
        label = f"{name} ({stage.pair.dev} pair, {stage.mirror.dev} mirror)"
        if outcome.design:
            print(f"{label}: holds at every corner at {outcome.design.current * 1e6:.2f} uA per side")
        else:
            print(f"{label}: no design point; {outcome.reason}")


def output_stage(stage, design):
    """The output stage's PMOS and NMOS as parts with fingers, or None where the shares don't divide."""
    pmos, nmos = divmod(design.n3, STAGE_SHARES[0]), divmod(design.nt, STAGE_SHARES[1])
    if pmos[1] or nmos[1] or not (pmos[0] and nmos[0]):
        return None
    return (stage.mirror, pmos[0]), (stage.tail, nmos[0])


def stage_line(stage, design, rows, table):
    found = output_stage(stage, design)
    if found is None:
        return (f"output stage: not written, {design.n3} mirror and {design.nt} tail fingers are not multiples "
                f"of {STAGE_SHARES[0]} and {STAGE_SHARES[1]}")
    (pmos, pmos_fingers), (nmos, nmos_fingers) = found
    gate = [pmos_fingers * float(points(stage.tables["mirror"][row.corner.name], pmos.l, op["V3"], op["V3"], 0.0,
                                        ["CGG"])["CGG"][0]) for row, op in zip(rows, table)]
    return (f"output stage: {pmos} x {pmos_fingers} and {nmos} x {nmos_fingers} on NB; its PMOS gate puts "
            f"{min(gate) * 1e15:.0f} to {max(gate) * 1e15:.0f} fF on the output, which --cl does not hold")


def source_text(args, rows):
    if args.rcv1:
        views = ", and tempco where it differs" if any(row.view != "kit" for row in rows) else ""
        return f"from {args.rcv1} (kit view{views})"
    return f"{rows[0].vic:g} V at every corner"


def print_ceilings(request, hot, cap):
    if not hot:
        return
    needed = request.areq * 2 * math.pi * request.bandwidth * request.cl / (cap / 2)
    listed = ", ".join(f"{value:.1f} S/A at {name}" for name, value in hot)
    print(f"gm/ID ceiling of the pair at the hot corners: {listed}; a {cap * 1e6:g} uA tail "
          f"({cap / 2 * 1e6:g} uA per side) needs gm/ID of at least {needed:.1f} S/A into {request.cl * 1e15:g} fF")


def capped_reason(stage, request, hot, outcome):
    needed = request.areq * 2 * math.pi * request.bandwidth * request.cl / (request.imax / 2)
    short = [(name, value) for name, value in hot if value < needed]
    if outcome.design:
        real = f"; the load needs {2 * outcome.design.current * 1e6:.1f} uA of tail to hold at every corner"
    else:
        real = f"; it has no point at any current: {outcome.reason}"
    if short:
        name, value = short[worst([value for _, value in short])]
        names = ", ".join(name for name, _ in short)
        return (f"no design point under --imax {request.imax * 1e6:g} uA: {stage.pair.dev} pair at {names}: "
                f"{request.cl * 1e15:g} fF at gain {request.areq:g} and {request.bandwidth / 1e6:.0f} MHz needs gm/ID "
                f"of at least {needed:.1f} S/A at {request.imax / 2 * 1e6:g} uA per side, and the table reaches "
                f"{value:.1f} S/A at most at {name}{real}")
    if outcome.design:
        return (f"no design point under --imax {request.imax * 1e6:g} uA: the least tail current that holds at every "
                f"corner is {2 * outcome.design.current * 1e6:.1f} uA")
    return f"no design point under --imax {request.imax * 1e6:g} uA or at any current: {outcome.reason}"


# CHECK
def check(stage, request, design, table, rows, corners, args):
    decks = {}
    predicted = {}
    for corner in corners:
        index = next(i for i, row in enumerate(rows) if row.corner.name == corner.name and row.view == "kit")
        op = table[index]
        decks[corner.name] = deck(stage, request, design, rows[index], op, args.header)
        flipped = stage.topology.flipped
        predicted[corner.name] = {
            "id_side": (design.current, "current"),
            "id_bias": (design.current, "current"),
            "v_tail": (VDD - op["VT"] if flipped else op["VT"], "voltage"),
            "v_out": (op["V3"] if flipped else VDD - op["V3"], "voltage"),
            "gain": (op["GAIN"], "gain"),
            "f3db": (op["BW"], "bandwidth"),
        }
    simulated = common.simulate(decks, args.jobs)
    result = []
    for corner in corners:
        figures = simulated[corner.name]
        for name, (value, kind) in predicted[corner.name].items():
            if name not in figures:
                raise RuntimeError(f"check run {corner.name} printed no {name}")
            result.append({"corner": corner.name, "figure": name, "predicted": value, "simulated": figures[name],
                           "error": common.error_pct(value, figures[name]), "kind": kind})
    return result


def deck(stage, request, design, row, op, header):
    flipped = stage.topology.flipped
    top, bottom = ("0", "vdd") if flipped else ("vdd", "0")
    body = bottom if stage.topology.body == "rail" else "tail"
    tail_node = VDD - op["VT"] if flipped else op["VT"]
    out = op["V3"] if flipped else VDD - op["V3"]
    lines = [
        f"cabix size rcv2 check at {row.corner.name}",
        common.header(row.corner, header).rstrip(),
        f"Vdd vdd 0 {VDD:g}",
        f"Vp inp 0 dc {row.vic:.6g} ac 0.5",
        f"Vn inn 0 dc {row.vic:.6g} ac 0.5 180",
        common.device("Xpair1", "d1", "inp", "tail", body, stage.pair.dev, stage.pair.w, stage.pair.l, design.n1),
        common.device("Xpair2", "out", "inn", "tail", body, stage.pair.dev, stage.pair.w, stage.pair.l, design.n1),
        f"Vside1 {top} s1 0",
        f"Vside2 {top} s2 0",
        common.device("Xload1", "d1", "d1", "s1", top, stage.mirror.dev, stage.mirror.w, stage.mirror.l, design.n3),
        common.device("Xload2", "out", "d1", "s2", top, stage.mirror.dev, stage.mirror.w, stage.mirror.l, design.n3),
        f"Itail {'vdd tail' if flipped else 'tail 0'} {2 * design.current:.6g}",
        f"Cload out 0 {request.cl:.6g}",
        # one side of the pair held at the predicted bias, so that its current is a prediction too
        f"Vbias_gate bias_gate 0 {row.vic:.6g}",
        f"Vbias_source bias_source 0 {tail_node:.6g}",
        f"Vbias_drain bias_drain 0 {out:.6g}",
        common.device("Xbias", "bias_drain", "bias_gate", "bias_source",
                      bottom if stage.topology.body == "rail" else "bias_source",
                      stage.pair.dev, stage.pair.w, stage.pair.l, design.n1),
        f".nodeset v(tail)={tail_node:.4f} v(d1)={out:.4f} v(out)={out:.4f}",
        ".control",
        "set num_threads=1",
        "op",
        f"let id_side = {'-' if flipped else ''}i(vside2)",
        "let v_tail = v(tail)",
        "let v_out = v(out)",
        "print id_side",
        "let id_bias = abs(i(vbias_drain))",
        "print id_bias",
        "print v_tail",
        "print v_out",
        "ac dec 100 1e5 1e11",
        "meas ac gain find vm(out) at=1e6",
        "let half = gain/sqrt(2)",
        "meas ac f3db when vm(out)=half fall=1",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# SIZES FILE
def sizes_data(stage, request, design, rows, table):
    corners = {}
    for row, op in zip(rows, table):
        entry = {
            "vic": op["VIC"], "vt": op["VT"], "vgs1": op["VGS1"], "vds1": op["VDS1"], "vgs3": op["V3"],
            "vsb1": op["VT"] if stage.topology.body == "rail" else 0.0,
            "margin_pair": op["PAIR"], "margin_mirror": op["MIRROR"], "margin_tail": op["TAIL"],
            "gm1_id": op["GM1_ID"], "gm3_id": op["GM3_ID"], "gds1_id": op["GDS1_ID"], "gds3_id": op["GDS3_ID"],
            "gain": op["GAIN"], "bandwidth": op["BW"], "cl_total": op["CL"], "cin": design.n1 * op["CIN"],
        }
        entry = {key: float(value) for key, value in entry.items()}
        if row.view == "kit":
            corners.setdefault(row.corner.name, {}).update(entry)
        else:
            corners.setdefault(row.corner.name, {})[row.view] = entry
    data = {
        "topology": stage.topology.name, "areq": request.areq, "cl": request.cl, "bandwidth": request.bandwidth,
        "id": design.current, "tail_current": 2 * design.current, "gm1_id": design.gm1, "gm3_id": design.gm3,
        "pair": {"dev": stage.pair.dev, "w": stage.pair.w, "l": stage.pair.l, "fingers": design.n1},
        "mirror": {"dev": stage.mirror.dev, "w": stage.mirror.w, "l": stage.mirror.l, "fingers": design.n3},
        "tail": {"dev": stage.tail.dev, "w": stage.tail.w, "l": stage.tail.l, "fingers": design.nt},
    }
    found = output_stage(stage, design) if not stage.topology.flipped else None
    if found is not None:
        (pmos, pmos_fingers), (nmos, nmos_fingers) = found
        data["stage"] = {"pmos_dev": pmos.dev, "pmos_w": pmos.w, "pmos_l": pmos.l, "pmos_fingers": pmos_fingers,
                         "nmos_dev": nmos.dev, "nmos_w": nmos.w, "nmos_l": nmos.l, "nmos_fingers": nmos_fingers}
    if not stage.topology.flipped:
        w, l, fingers = request.switch
        data["switch"] = {"dev": SWITCH_DEVICE, "w": w, "l": l, "fingers": fingers}
    data["corner"] = corners
    return data
