import math

import numpy as np

from cabix.pdk import sky130
from cabix.size import common

STAGE = "pass"
NATIVE = "nfet_03v3_nvt"

# The native's threshold moves by about 0.3 V across its bin edge at L = 0.6 um
NATIVE_LMAX = 0.6

# 32 fingers of 100 um is four times the planned 800 um. From 16 to 32 fingers the
# step at the hot corners falls by only about 2 mV, while the drain-to-gate
# capacitance that sets PSRR at 10 MHz doubles (design review, finding 19).
MAX_FINGERS = 32

# Gate sweep of the check deck; meas interpolates between its points
CHECK_STEP = 0.2e-3


# ARGUMENTS
def add_arguments(parser):
    parser.add_argument("--dev", default=NATIVE, help=f"pass device of the kit (default {NATIVE})")
    parser.add_argument("--rreq", required=True,
                        help="required on-resistance in Ohm, the dropout over the load current")
    parser.add_argument("--l", default="0.5", help="gate length in um, 0.5 to 0.6 for the native (default 0.5)")
    parser.add_argument("--w", default="100", help="width of one finger in um, at most 101 (default 100)")
    parser.add_argument("--vout", default="1.2", help="regulated rail VDDRX in V, the follower's source (default 1.2)")
    parser.add_argument("--gate-drop", default="0.15",
                        help="gate below VIN in V for Algorithm 3 (default 0.15)")
    parser.add_argument("--standing", default="250u", help="standing load current I1 (default 250u)")
    parser.add_argument("--step", default="400u", help="load step on top of the standing current (default 400u)")
    parser.add_argument("--droop", default="60m", help="budget of the static VGS step in V (default 60m)")
    parser.add_argument("--max-fingers", default=str(MAX_FINGERS),
                        help=f"finger cap of both sizing loops (default {MAX_FINGERS})")


def request(args):
    """Every argument parsed and checked before any table is read."""
    rreq = common.positive(args.rreq, "--rreq")
    if sky130.device(args.dev).polarity != "n":
        raise ValueError(f"{args.dev} is a PMOS device; the pass device is an NMOS source follower")
    l = common.positive(args.l, "--l")
    w = common.positive(args.w, "--w")
    if args.dev == NATIVE and l > NATIVE_LMAX + 1e-6:
        raise ValueError(f"{NATIVE}: L = {l:g} um is above {NATIVE_LMAX:g} um; its threshold jumps by about 0.3 V "
                         f"across that bin edge, so the pass device stays at L 0.5 to 0.6 um")
    sky130.check_size(args.dev, w, l)
    vout = common.positive(args.vout, "--vout")
    drop = common.quantity(args.gate_drop, "--gate-drop")
    if drop < 0:
        raise ValueError(f"--gate-drop {args.gate_drop} must not be negative")
    standing = common.positive(args.standing, "--standing")
    step = common.positive(args.step, "--step")
    budget = common.positive(args.droop, "--droop")
    try:
        cap = int(args.max_fingers)
    except ValueError:
        raise ValueError(f"--max-fingers {args.max_fingers!r} is not a whole number") from None
    if cap < 1:
        raise ValueError(f"--max-fingers {cap} must be at least 1")
    corners = common.corners_of(args)
    for corner in corners:
        if corner.vdd - vout <= 0:
            raise ValueError(f"--vout {vout:g} V leaves no dropout at {corner.name} (VIN {corner.vdd:g} V)")
    return {"dev": args.dev, "l": l, "w": w, "rreq": rreq, "vout": vout, "drop": drop, "i1": standing,
            "i2": standing + step, "budget": budget, "cap": cap, "corners": corners}


# SIZING
def worst(values):
    """Name of the corner with the largest value, whatever order the corners came in."""
    return max(sorted(values), key=lambda name: values[name])


def algorithm3(ron_one, rreq, cap):
    """Fingers added until Ron is at most Rreq at every corner (reference paper, section II.B, Algorithm 3)."""
    fingers = 1
    ron = {name: value / fingers for name, value in ron_one.items()}
    while any(value > rreq for value in ron.values()):
        if fingers == cap:
            return None
        fingers += 1
        ron = {name: value / fingers for name, value in ron_one.items()}
    return fingers


def droop_sizing(steps_at, start, budget, cap):
    """Fingers added from start while any corner's step exceeds the budget; steps_at(n) maps corners to steps."""
    fingers = start
    while any(step > budget for step in steps_at(fingers).values()):
        if fingers == cap:
            return None
        fingers += 1
    return fingers


def gate_rule(table, corner, req):
    """Algorithm 3's operating point of one finger, and the weak-inversion floor of the step."""
    l, vout = req["l"], req["vout"]
    vds = corner.vdd - vout
    vgs = corner.vdd - req["drop"] - vout
    per_finger = float(table.lookup("ID", L=l, VDS=vds, VSB=vout, VGS=vgs))
    if not per_finger > 0:
        raise common.NoDesignPoint(f"{req['dev']}: no drain current at {corner.name} with the gate at "
                                   f"VIN - {req['drop']:g} V (VGS {vgs:.3f} V)")

    # slope at the table's lightest current
    gm_id = float(table.lookup("GM_ID", L=l, VDS=vds, VSB=vout, VGS=table.axes["VGS"][0]))
    return {"vin": corner.vdd, "vds": vds, "vgs": vgs, "jds": per_finger, "ron_one": vds / per_finger,
            "floor": math.log(req["i2"] / req["i1"]) / gm_id}


def droop(table, point, req, fingers):
    """Static VGS at I1 and I2, source at the rail, at the width of the fingers and at half of it."""
    width = fingers * req["w"]
    densities = np.array([req["i1"] / width, req["i2"] / width, 2 * req["i1"] / width, 2 * req["i2"] / width])
    vgs = table.lookup("VGS", L=req["l"], VDS=point["vds"], VSB=req["vout"], ID_W=densities)
    return {"vgs1": vgs[0], "vgs2": vgs[1], "step": vgs[1] - vgs[0],
            "vgs1_half": vgs[2], "vgs2_half": vgs[3], "step_half": vgs[3] - vgs[2]}


def follower_gain(table, req, point, vgs):
    """gm / (gm + gmb + gds) of the follower, from the gate to the source."""
    values = {name: float(table.lookup(name, L=req["l"], VDS=point["vds"], VSB=req["vout"], VGS=vgs))
              for name in ("GM", "GMB", "GDS")}
    return values["GM"] / (values["GM"] + values["GMB"] + values["GDS"])


# PRINTING
COLUMNS = [
    ("corner", "corner", ""), ("VIN V", "vin", "{:.2f}"), ("VDS V", "vds", "{:.2f}"), ("VGS V", "vgs", "{:.2f}"),
    ("JDS mA/finger", "jds_ma", "{:.3f}"), ("Ron Ohm", "ron", "{:.1f}"), ("Ron", "ron_ok", ""),
    ("VGS I1 V", "vgs1", "{:.4f}"), ("VGS I2 V", "vgs2", "{:.4f}"), ("step mV", "step", "{:.1f}"),
    ("step W/2 mV", "step_half", "{:.1f}"), ("nUt ln mV", "floor", "{:.1f}"), ("step", "step_ok", ""),
]


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def print_request(req):
    print(f"cabix size pass: {req['dev']} follower, L {req['l']:g} um, {req['w']:g} um per finger, "
          f"Rreq {req['rreq']:g} Ohm, at most {plural(req['cap'], 'finger')}")
    print(f"  source at {req['vout']:g} V with the body at 0 V, gate at VIN - {req['drop']:g} V for Ron, "
          f"step from {req['i1'] * 1e6:g} to {req['i2'] * 1e6:g} uA within {req['budget'] * 1e3:g} mV")
    print(f"  corners {', '.join(corner.name for corner in req['corners'])}")
    print()


def print_table(req, points, droops, ron_fingers, fingers):
    lines = []
    for corner in req["corners"]:
        point, step = points[corner.name], droops[corner.name]
        ron = point["ron_one"] / ron_fingers
        lines.append({
            "corner": corner.name, "vin": point["vin"], "vds": point["vds"], "vgs": point["vgs"],
            "jds_ma": point["jds"] * 1e3, "ron": ron, "ron_ok": "ok" if ron <= req["rreq"] else "FAIL",
            "vgs1": step["vgs1"], "vgs2": step["vgs2"], "step": step["step"] * 1e3,
            "step_half": step["step_half"] * 1e3, "floor": point["floor"] * 1e3,
            "step_ok": "ok" if step["step"] <= req["budget"] else "FAIL",
        })
    print(f"Ron at {plural(ron_fingers, 'finger')} (Algorithm 3), VGS and step at {plural(fingers, 'finger')} "
          f"({fingers * req['w']:g} um) and at half that width")
    print(common.table(lines, COLUMNS))
    print()


# CHECK RUNS
def deck(req, corner, point, step, fingers, header):
    """One corner: the drain current at the gate rule, the gate at I1 and I2, and the follower's gain at I2."""
    vin, vout = corner.vdd, req["vout"]

    def device(name, d, g, s):
        return common.device(name, d, g, s, "0", req["dev"], req["w"], req["l"], fingers)

    return "\n".join([
        f"cabix size pass check at {corner.name}",
        header.rstrip(),
        "* drain current at the gate rule",
        f"Vdr dr 0 {vin:.6g}",
        f"Vgr gr 0 {vin - req['drop']:.6g}",
        f"Vsr sr 0 {vout:.6g}",
        device("Xron", "dr", "gr", "sr"),
        "* gate at I1 and I2 with the source held at the rail",
        f"Vdv dv 0 {vin:.6g}",
        f"Vgv gv 0 {vout:.6g}",
        f"Vsv sv 0 {vout:.6g}",
        device("Xvgs", "dv", "gv", "sv"),
        "* follower loaded with I2, gate at the predicted VGS",
        f"Vdf df 0 {vin:.6g}",
        f"Vgf gf 0 dc {vout + step['vgs2']:.6g} ac 1",
        f"Isf sf 0 {req['i2']:.6g}",
        device("Xfol", "df", "gf", "sf"),
        ".control",
        "op",
        "let drain_current = -i(vdr)",
        "print drain_current",
        f"dc vgv {vout - 0.6:.4f} {vin:.4f} {CHECK_STEP:g}",
        f"meas dc gate_i1 find v(gv) when i(vsv)={req['i1']:.6g}",
        f"meas dc gate_i2 find v(gv) when i(vsv)={req['i2']:.6g}",
        "ac lin 1 1k 1k",
        "let follower_gain = mag(v(sf)) / mag(v(gf))",
        "print follower_gain",
        "quit",
        ".endc",
        ".end",
        "",
    ])


FIGURES = ("drain_current", "gate_i1", "gate_i2", "follower_gain")


def check_rows(req, points, droops, gains, fingers, results):
    """Prediction beside simulation; a figure that a deck did not print fails the check."""
    lines = []
    for corner in req["corners"]:
        if corner.name not in results:
            continue
        figures = results[corner.name]
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise RuntimeError(f"check run at {corner.name} printed no {', '.join(missing)}")
        point, step, vout = points[corner.name], droops[corner.name], req["vout"]
        pairs = [
            ("drain current A", point["jds"] * fingers, figures["drain_current"], "current"),
            ("gate at I1 V", vout + step["vgs1"], figures["gate_i1"], "voltage"),
            ("gate at I2 V", vout + step["vgs2"], figures["gate_i2"], "voltage"),
            ("VGS step V", step["step"], figures["gate_i2"] - figures["gate_i1"], "voltage"),
            ("follower gain", gains[corner.name], figures["follower_gain"], "gain"),
        ]
        for figure, predicted, simulated, kind in pairs:
            lines.append({"corner": corner.name, "figure": figure, "predicted": predicted, "simulated": simulated,
                          "error": common.error_pct(predicted, simulated), "kind": kind})
    return lines


# COMMAND
def run(args, argv):
    req = request(args)
    checked = common.checked_corners(args, req["corners"])
    tables = common.tables(req["dev"], req["w"], req["l"], req["corners"], vdd=1.98, vsb=req["vout"],
                           root=args.lut, jobs=args.jobs)
    points = {corner.name: gate_rule(tables[corner.name], corner, req) for corner in req["corners"]}
    print_request(req)

    known = {}

    def droops_at(fingers):
        if fingers not in known:
            known[fingers] = {name: droop(tables[name], point, req, fingers) for name, point in points.items()}
        return known[fingers]

    def steps_at(fingers):
        return {name: values["step"] for name, values in droops_at(fingers).items()}

    # Algorithm 3
    cap = req["cap"]
    ron_one = {name: point["ron_one"] for name, point in points.items()}
    ron_fingers = algorithm3(ron_one, req["rreq"], cap)
    if ron_fingers is None:
        print_table(req, points, droops_at(cap), cap, cap)
        name = worst(ron_one)
        raise common.NoDesignPoint(
            f"{req['dev']}: Ron is {ron_one[name] / cap:.2f} Ohm at {name} with the cap of {cap} fingers "
            f"({cap * req['w']:g} um), {ron_one[name] / cap - req['rreq']:.2f} Ohm above Rreq {req['rreq']:g} Ohm")

    # droop sizing
    droop_fingers = droop_sizing(steps_at, 1, req["budget"], cap)
    fingers = droop_fingers and droop_sizing(steps_at, max(ron_fingers, droop_fingers), req["budget"], cap)
    if fingers is None:
        print_table(req, points, droops_at(cap), ron_fingers, cap)
        at_cap = steps_at(cap)
        name = worst(at_cap)
        raise common.NoDesignPoint(
            f"{req['dev']}: the VGS step from {req['i1'] * 1e6:g} to {req['i2'] * 1e6:g} uA is "
            f"{at_cap[name] * 1e3:.1f} mV at {name} with the cap of {cap} fingers ({cap * req['w']:g} um), "
            f"{(at_cap[name] - req['budget']) * 1e3:.1f} mV over the {req['budget'] * 1e3:g} mV budget. "
            f"Width can't take the step below this floor (n Ut ln(I2/I1) from the table's slope is "
            f"{points[name]['floor'] * 1e3:.1f} mV at {name})")

    # chosen sizes
    droops = droops_at(fingers)
    print_table(req, points, droops, ron_fingers, fingers)
    ron_worst = worst(ron_one)
    own = steps_at(droop_fingers)
    print(f"Algorithm 3: {plural(ron_fingers, 'finger')}, worst corner {ron_worst} with Ron "
          f"{ron_one[ron_worst] / ron_fingers:.1f} Ohm against Rreq {req['rreq']:g} Ohm")
    print(f"droop sizing: {plural(droop_fingers, 'finger')}, worst corner {worst(own)} with a step of "
          f"{own[worst(own)] * 1e3:.1f} mV against {req['budget'] * 1e3:g} mV")
    print(f"chosen: {plural(fingers, 'finger')} of {req['w']:g} um, {fingers * req['w']:g} um in all, "
          f"L {req['l']:g} um")

    # sizes file
    gains = {name: follower_gain(tables[name], req, points[name], droops[name]["vgs2"]) for name in points}
    data = {
        "device": req["dev"], "l": req["l"], "w": req["w"], "fingers": fingers, "fingers_ron": ron_fingers,
        "fingers_droop": droop_fingers, "total_width": fingers * req["w"], "rreq": req["rreq"],
        "vout": req["vout"], "gate_drop": req["drop"], "standing": req["i1"], "load": req["i2"],
        "droop_budget": req["budget"], "corner": {},
    }
    for name, point in points.items():
        step = droops[name]
        data["corner"][name] = {
            "vin": point["vin"], "vds": point["vds"], "vgs": point["vgs"], "ron": point["ron_one"] / fingers,
            "vgs_i1": float(step["vgs1"]), "vgs_i2": float(step["vgs2"]), "step": float(step["step"]),
            "step_half": float(step["step_half"]), "gain": gains[name],
        }

    # check runs
    # A check that can't run raises before the sizes file is written
    if checked:
        decks = {corner.name: deck(req, corner, points[corner.name], droops[corner.name], fingers,
                                   common.header(corner, args.header)) for corner in checked}
        results = common.simulate(decks, args.jobs)
        print()
        print(common.check_table(check_rows(req, points, droops, gains, fingers, results)))

    path = common.write_sizes(args.out or common.default_out(STAGE), STAGE, data, argv)
    print(f"sizes: {path}")
    return 0
