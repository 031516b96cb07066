import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cabix import measure
from cabix.bench import extracted
from cabix.bench.ngspice import Session, SimulationError
from cabix.pdk import sky130

CELL = "receiver"
SUPPLY = 1.2
VREF = 0.09
BIAS = 10e-6
SOURCE_OHMS = 50
RAMP = 1e-6
SETTLE = 3e-6
FREQUENCY = 1e6

# Bench nets of the receiver's ports
PORTS = {"VDDRX": "vddrx", "VSS": "0", "DQ": "dq", "VREF": "vref", "EN": "en", "IBIAS": "ibias", "OUT": "out"}

# OPERATING POINT
# Seeds from the schematic-level study. The ranges hold every corner of the study in both resistor
# views with 50 mV or more to spare; a point outside them is taken as false.
SEEDS = {"S1": 0.7, "VSR": 0.7, "OUTA": 0.3, "OUTB": 0.3, "VDR": 0.3, "VSET": 0.3, "PBIAS": 0.6}
RANGES = {"S1": (0.3, 1.05), "OUTA": (0.12, 0.5), "OUTB": (0.12, 0.5), "VSR": (0.3, 1.05),
          "VDR": (0.2, 0.4), "VSET": (0.25, 0.35), "PBIAS": (0.15, 1.05)}

# A point out of range is solved again by source stepping alone, skipping the seeded first iteration.
# A point out of range but between the rails is the circuit's own (a planted fault's, say) where the
# other solve agrees with it or lands beyond the rails; that is measured. The options of the point
# taken stay in force for the analyses that solve their own point after it.
PLAIN = "option noopiter=0 gminsteps=1 srcsteps=1"
STEPPED = "option noopiter gminsteps=0 srcsteps=1"
GMIN = "option noopiter gminsteps=1 srcsteps=0"
AGREE = 1e-3
RAIL = 0.05

# The .ac gains against the DC gains of the finest offset sweep
AC_AGREE = 0.1

# RCV-1's -3 dB point from the same .ac, with RCV-2 as its load (design review, finding 3)
BAND_POINTS = 10
BAND_STOP = 1e10

# Figure, net
PROBES = {"vs1_v": "S1", "voc1_v": "OUTA", "vsr_v": "VSR", "vdr_v": "VDR", "vset_v": "VSET", "pbias_v": "PBIAS",
          "s2_v": "S2", "x2_v": "X2", "out2_v": "OUT2", "out3_v": "OUT3"}

# OFFSET SWEEPS
# Each sweep spans, in ten steps, the interval where the one before crossed: 9, 0.9 and 0.09 mV.
# At the cold corners every point of a sweep needs gmin stepping, so points are few.
SPAN = 0.045
STEPS = 10
SWEEPS = 3

# LOOP GAIN
# The OTA's output is a high-impedance mirror node and the tail gates load it with about 1 pF, so
# a voltage injection alone reads the loop gain far too high above some 10 MHz; a current injection
# into the same node gives Middlebrook's second ratio.
LOOP_VOLTAGE = "Vloop"
LOOP_CURRENT = "Iloop"
LOOP_NET = "LOOP_OTA"


class BenchError(RuntimeError):
    pass


@dataclass
class Devices:
    rcv1_pair: list
    rcv2_pair: list
    margin: object


def node(net):
    return f"v(xdut.{net.lower()})"


def parameter(device, name):
    return f"@{sky130.instance(device.model.removeprefix('sky130_fd_pr__'), f'xdut.{device.name}')}[{name}]"


# NETLIST
def find_devices(cell):
    """The RCV-1 and RCV-2 pair devices and the OTA's output devices, by their nets."""
    sides = {}
    for stage, model, tail, outputs in (("RCV-1", "pfet_01v8_lvt", "S1", ("OUTA", "OUTB")),
                                        ("RCV-2", "nfet_03v3_nvt", "S2", ("X2", "OUT2"))):
        for output in outputs:
            found = extracted.between(cell, model, tail, output)
            if not found:
                raise BenchError(f"{CELL} has no {model} between {tail} and {output} ({stage} pair)")
            sides[output] = found
    ota = extracted.driving(cell, "PBIAS", ("VSET", "OTAX"))
    for gate in ("VSET", "OTAX"):
        if not any(device.nets[1].lower() == gate.lower() for device in ota):
            raise BenchError(f"{CELL} has no OTA output device with its gate on {gate} and its drain on PBIAS")
    devices = Devices(sides["OUTA"] + sides["OUTB"], sides["X2"] + sides["OUT2"], sides["OUTA"][0])
    return devices, ota


def prepare(netlist, res, temp):
    """The receiver with the tempco view on every xhigh_po device and the bias loop opened by a 0 V source."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"netlist {path} is missing")
    cell = extracted.read(path.read_text(), CELL)
    if sorted(port.upper() for port in cell.ports) != sorted(PORTS):
        raise BenchError(f"{CELL} has ports {' '.join(cell.ports)}, not {' '.join(PORTS)}")
    devices, ota = find_devices(cell)
    cell, count = extracted.tempco(cell, res, temp)
    if not count:
        raise BenchError(f"{CELL} has no xhigh_po device for the tempco view")
    cell = extracted.split(cell, "PBIAS", ota, LOOP_NET, LOOP_VOLTAGE)
    cell.body.append(f"{LOOP_CURRENT} 0 PBIAS dc 0 ac 0")
    return cell, devices


def deck(title, header, netlist, cell):
    instance = " ".join(PORTS[port.upper()] for port in cell.ports)
    seeds = " ".join(f"{node(net)}={value:g}" for net, value in SEEDS.items())
    ramp = f"pwl(0 0 {RAMP:g} {{}})"
    return "\n".join([
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".param tcview=0",
        f"Vdd vddrx 0 dc {SUPPLY:g} {ramp.format(SUPPLY)}",
        f"Ven en 0 dc {SUPPLY:g} {ramp.format(SUPPLY)}",
        f"Ibias ibias 0 dc {BIAS:g} {ramp.format(BIAS)}",
        f"Vdq dq_source 0 dc {VREF:g} ac 0.5",
        f"Rdq dq_source dq {SOURCE_OHMS:g}",
        f"Vvref vref_source 0 dc {VREF:g} ac 0.5 180",
        f"Rvref vref_source vref {SOURCE_OHMS:g}",
        f"Xdut {instance} {CELL}",
        f".nodeset {seeds}",
        ".end",
        "",
    ])


# STEPS
def solve(session, what, vectors=(), lets=()):
    """A seeded .op held to RANGES, solved again by source stepping when it is out; its vectors by name."""
    names = [*(node(net) for net in RANGES), *vectors]
    tries = []
    for options in (PLAIN, STEPPED):
        session.run(options, "op", *lets, what=what)
        values = session.vectors("op", *dict.fromkeys(names), what=what)
        found = {net: float(values[node(net)][0]) for net in RANGES}
        try:
            measure.check_nodes(found, RANGES)
            return values
        except measure.MeasureError as error:
            tries.append((options, values, found, str(error)))

    rails = {net: (-RAIL, SUPPLY + RAIL) for net in RANGES}
    seeded, stepped = tries
    for (options, values, found, problem), (_, _, other, _) in ((seeded, stepped), (stepped, seeded)):
        try:
            measure.check_nodes(found, rails)
        except measure.MeasureError:
            continue
        agree = max(abs(found[net] - other[net]) for net in RANGES) <= AGREE
        try:
            measure.check_nodes(other, rails)
        except measure.MeasureError:
            agree = True
        if agree:
            session.run(options, what="solver options of the point taken")
            print(f"rcv_ac: {what} measured out of range, as no other solve contradicts it: {problem}", file=sys.stderr)
            return values
    raise BenchError(f"{what}: no operating point in range, seeded ({seeded[3]}) or stepped ({stepped[3]})")


def sweep(session, start, stop, what):
    session.run(f"dc vdq {start:.7f} {stop:.7f} {(stop - start) / STEPS:.7f}", what=what)
    return session.vectors("sweep", "v(dq)", "v(vref)", "v(out)", node("OUTA"), node("OUTB"), node("OUT2"),
                           what=what)


def slopes(data):
    """RCV-1 and RCV-2 gains at DC, by a straight-line fit over a sweep."""
    difference = data[node("OUTA")] - data[node("OUTB")]
    first = np.polyfit(data["v(dq)"] - data["v(vref)"], difference, 1)[0]
    second = np.polyfit(difference, data[node("OUT2")], 1)[0]
    return abs(float(first)), abs(float(second))


def balance(session):
    """Offset in volts, DQ's source set to the balanced point (or to VREF where OUT never crosses), and the
    DC gains of the finest sweep that crossed (None where there is no crossing)."""
    level = SUPPLY / 2
    start, stop = VREF - SPAN, VREF + SPAN
    dc = None
    for number in range(SWEEPS):
        data = sweep(session, start, stop, f"offset sweep {number + 1}")
        try:
            found = measure.offset(data["v(dq)"], data["v(vref)"], data["v(out)"], SUPPLY)
            centre = measure.crossing(data["v(v-sweep)"], data["v(out)"], level)
            dc = slopes(data)
        except measure.NoCrossing:
            if number:
                break
            out = data["v(out)"]
            edge = -1 if abs(out[-1] - level) <= abs(out[0] - level) else 0
            session.run(f"alter vdq dc={VREF:.6f}", what="DQ back to VREF")
            return float(data["v(dq)"][edge] - data["v(vref)"][edge]), None
        swept = data["v(v-sweep)"]
        index = min(max(int(np.searchsorted(swept, centre)) - 1, 0), len(swept) - 2)
        start, stop = float(swept[index]), float(swept[index + 1])
    session.run(f"alter vdq dc={centre:.9f}", what="DQ to the balanced point")
    return found, dc


def gains(session, devices, dc=None):
    """Gains at 1 MHz, node voltages and the pair's margin at the point that DQ's source is set to.

    The .ac solves its own operating point, which the xhigh_po model can send to a false one even
    after a good .op. Where the offset sweeps found the balanced point, both gains must agree with
    the sweep's DC gains within AC_AGREE, and the .op and .ac are solved again with gmin stepping,
    then source stepping, until they do.
    """
    probes = [node(net) for net in PROBES.values()]
    tries = []
    for options in (None, GMIN, STEPPED):
        point = solve(session, "balanced point", (*probes, "vdsat", "i(vdd)"),
                      (f"let vdsat = {parameter(devices.margin, 'vdsat')}",))
        if options:
            session.run(options, what="solver options for the .ac")
        session.run(f"ac dec {BAND_POINTS} {FREQUENCY:g} {BAND_STOP:g}", what="ac at the balanced point")
        ac = session.vectors("ac", node("OUTA"), node("OUTB"), node("OUT2"), "v(dq)", "v(vref)")
        difference = ac[node("OUTA")] - ac[node("OUTB")]
        first = measure.gain(ac["frequency"], difference, ac["v(dq)"] - ac["v(vref)"], FREQUENCY)
        second = measure.gain(ac["frequency"], ac[node("OUT2")], difference, FREQUENCY)
        if dc is None or all(abs(a / b - 1) <= AC_AGREE for a, b in zip((first, second), dc)):
            break
        tries.append(f"{first:.4g} and {second:.4g}")
    else:
        raise BenchError(f"the .ac gains ({'; '.join(tries)}) never met the DC gains {dc[0]:.4g} and {dc[1]:.4g} "
                         "of the offset sweep")
    try:
        band = measure.bandwidth(ac["frequency"], difference, ac["v(dq)"] - ac["v(vref)"])
    except measure.NoCrossing:
        band = BAND_STOP
    figures = {
        "rcv1_gain": first,
        "rcv2_gain": second,
        "rcv1_bw_mhz": band / 1e6,
        "margin_mv": 1e3 * measure.pair_margin(point[node("S1")][0], point[node("OUTA")][0], point["vdsat"][0]),
    }
    figures |= {name: float(point[node(net)][0]) for name, net in PROBES.items()}
    figures["supply_ua"] = -1e6 * float(point["i(vdd)"][0])
    return figures


def summed_current(session, name, devices):
    """Sum of the drain current magnitudes of devices, as a vector of the current plot."""
    session.run(f"let {name} = 0", *(f"let {name} = {name} + abs({parameter(device, 'id')})" for device in devices),
                what=f"summing {name}")


def enable_low(session, devices):
    session.run("alter ven dc=0", "op", what="EN low")
    summed_current(session, "rcv1", devices.rcv1_pair)
    summed_current(session, "rcv2", devices.rcv2_pair)
    values = session.vectors("en_low", "v(out)", "i(vdd)", "rcv1", "rcv2")
    session.run(f"alter ven dc={SUPPLY:g}", what="EN high")
    return {"en_low_out_v": float(values["v(out)"][0]), "en_low_rcv1_ua": 1e6 * float(values["rcv1"][0]),
            "en_low_rcv2_ua": 1e6 * float(values["rcv2"][0]), "en_low_supply_ua": -1e6 * float(values["i(vdd)"][0])}


def start_up(session, point):
    """Largest difference of VS1 and VOC1 from their .op values after a ramp of the supply and bias from zero."""
    session.run(f"alter vdq dc={VREF:g}", what="DQ to VREF")
    try:
        session.run(f"tran {SETTLE / 200:g} {SETTLE:g}", what="start-up transient")
    except SimulationError:
        # At ss_hot the ramp's end left the loop split's branch with no time step; 1 TOhm from every
        # node to ground (it stays on for the analyses after) lets the transient through
        session.run("option rshunt=1e12", f"tran {SETTLE / 200:g} {SETTLE:g}", what="start-up transient, rshunt")
    wave = session.vectors("start", node("S1"), node("OUTA"))
    return 1e3 * max(abs(float(wave[node(net)][-1]) - point[net]) for net in ("S1", "OUTA"))


def loop_gain(session):
    """Phase margin of the bias loop, opened between the OTA's output and the tail gates."""
    voltage, current = f"v.xdut.{LOOP_VOLTAGE.lower()}", f"i.xdut.{LOOP_CURRENT.lower()}"
    branch = f"i({voltage})"
    sweep = "ac dec 10 1k 1g"
    session.run("alter vdq acmag=0", "alter vvref acmag=0", f"alter {voltage} acmag=1", sweep,
                what="bias loop, voltage injection")
    driven = session.vectors("loop_voltage", node("PBIAS"), node(LOOP_NET))
    session.run(f"alter {voltage} acmag=0", f"alter {current} acmag=1", sweep, what="bias loop, current injection")
    shunt = session.vectors("loop_current", branch)
    session.run(f"alter {current} acmag=0", "alter vdq acmag=0.5", "alter vvref acmag=0.5", what="inputs back on")

    # The source's branch current runs from PBIAS to the OTA side, and 1 A is injected into PBIAS
    returned = -shunt[branch]
    ratio = measure.loop_gain(-driven[node(LOOP_NET)] / driven[node("PBIAS")], -returned / (1 + returned))
    return measure.phase_margin(driven["frequency"], ratio)


def view(session, devices, suffix=""):
    """Offset, gains, nodes and margin of one resistor view, from its checked operating point."""
    seeded = solve(session, f"operating point{suffix}")
    point = {net: float(seeded[node(net)][0]) for net in RANGES}
    offset, dc = balance(session)
    figures = gains(session, devices, dc)
    figures["offset_mv"] = 1e3 * offset
    session.run(PLAIN, what="plain solver options")
    return point, figures


# RUN
def environment():
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "TEMP", "RES", "SEED")
    missing = [f"SIGNOFF_{name}" for name in names if f"SIGNOFF_{name}" not in os.environ]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff sets them for each run")
    values = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    try:
        values["temp"] = float(values["temp"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP = {values['temp']!r} is not a number") from None
    passives = {"typ": "typical", "typical": "typical", "low": "low", "high": "high"}
    if values["res"] not in passives:
        raise BenchError(f"SIGNOFF_RES = {values['res']!r} is not one of typ, low, high")
    values["res"] = passives[values["res"]]
    return values


def run(settings):
    folder = Path(settings["dir"])
    cell, devices = prepare(settings["netlist"], settings["res"], settings["temp"])
    netlist = folder / f"{CELL}.spice"
    netlist.write_text(cell.text())
    sample = settings["seed"].strip()
    title = f"rcv_ac {settings['corner']}" + (f" sample {sample}" if sample else "")
    (folder / "rcv_ac.sp").write_text(deck(title, Path(settings["header"]).resolve(), netlist.resolve(), cell))

    with Session(folder / "rcv_ac.sp", folder, folder / "rcv_ac.log") as session:
        point, figures = view(session, devices)
        figures |= enable_low(session, devices)

        # A mismatch sample carries a seed; corner runs have none and add start-up, loop gain and the tempco view
        if not sample:
            figures["start_err_mv"] = start_up(session, point)
            figures["bias_pm_deg"] = loop_gain(session)
            session.run("alterparam tcview=1", "reset", what="tempco view")
            _, tempco = view(session, devices, "_tc")
            figures |= {f"{name}_tc": tempco[name] for name in ("rcv1_gain", "rcv2_gain", "offset_mv", "margin_mv")}
    return figures


ORDER = ("rcv1_gain", "rcv2_gain", "rcv1_bw_mhz", "offset_mv", "margin_mv", *PROBES, "supply_ua",
         "en_low_out_v", "en_low_rcv1_ua", "en_low_rcv2_ua", "en_low_supply_ua",
         "rcv1_gain_tc", "rcv2_gain_tc", "offset_mv_tc", "margin_mv_tc", "start_err_mv", "bias_pm_deg")


def main():
    try:
        figures = run(environment())
    except (BenchError, SimulationError, ValueError, OSError) as error:
        print(f"rcv_ac: {error}", file=sys.stderr)
        return 1
    for name in ORDER:
        if name in figures:
            value = figures[name]
            if not math.isfinite(value):
                print(f"rcv_ac: {name} is not finite", file=sys.stderr)
                return 1
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
