import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cabix import spec
from cabix.bench import extracted
from cabix.pdk import sky130

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "rcv_ac.py"

SAMPLE_FIGURES = {"rcv1_gain", "rcv2_gain", "rcv1_bw_mhz", "offset_mv", "margin_mv", "vs1_v", "voc1_v", "vsr_v", "vdr_v", "vset_v",
                  "pbias_v", "s2_v", "x2_v", "out2_v", "out3_v", "supply_ua", "en_low_out_v", "en_low_rcv1_ua",
                  "en_low_rcv2_ua", "en_low_supply_ua"}
CORNER_FIGURES = SAMPLE_FIGURES | {"rcv1_gain_tc", "rcv2_gain_tc", "offset_mv_tc", "margin_mv_tc", "start_err_mv",
                                   "bias_pm_deg"}


@pytest.fixture(scope="module")
def bench():
    loader = importlib.util.spec_from_file_location("rcv_ac", BENCH)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


# TEMPCO VIEW
# Hand values from the kit's model: body = Rs (l - 0.0592) / weff, two heads of 188.2 / (weff + 1.41)
# times the head factor of the passive corner; weff = w - 0.056 less 0.0672 (0.69 - w) below 0.69 um.
SHEETS = {"high": (2300.0, 1.125), "low": (1700.0, 0.875)}
STRIPS = [("sky130_fd_pr__res_xhigh_po_1p41 l=8.225", 1.41, 8.225),
          ("sky130_fd_pr__res_xhigh_po_1p41 l=1.4", 1.41, 1.4),
          ("sky130_fd_pr__res_xhigh_po w=0.35 l=0.51", 0.35, 0.51)]


def hand(w, l, res, temp):
    sheet, head_factor = SHEETS[res]
    width = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    body = sheet * (l - 0.0592) / width
    heads = 2 * 188.2 / (width + 1.41) * head_factor
    delta = temp - 25
    body_factor = 1 + (-1.47e-3 - 5e-7 * sheet) * delta + 2.7e-6 * delta ** 2
    head_tempco = 1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2
    return body, heads, body_factor, head_tempco


def resistances(folder, corner):
    lines = [f"tempco at {corner.name}", sky130.model_header(corner.process, corner.res, corner.cap), f".temp {corner.temp:g}",
             ".param tcview=0"]
    for index, (model, _, _) in enumerate(STRIPS):
        line = extracted.tempco_line(f"X{index} n{index} 0 0 {model}", corner.res, corner.temp)
        lines += [f"V{index} n{index} 0 0.01", line]
    prints = [f"print -0.01/i(v{index})" for index in range(len(STRIPS))]
    lines += [".control", "op", *prints, "alterparam tcview=1", "reset", "op", *prints, ".endc", ".end", ""]
    folder.mkdir()
    (folder / "tempco.sp").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text(sky130.SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "tempco.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    values = [float(value) for value in re.findall(r"^-0\.01/i\(v\d\) = (\S+)", done.stdout, re.M)]
    assert len(values) == 2 * len(STRIPS), done.stdout + done.stderr
    return values[:len(STRIPS)], values[len(STRIPS):]


@pytest.mark.parametrize("name", ["ss_cold", "ff_hot"])
def test_tempco_view_gives_the_kit_coefficients_at_cold_and_hot(tmp_path, name):
    corner = spec.corners([name])[0]
    kit, tempco = resistances(tmp_path / name, corner)
    for (_, w, l), plain, corrected in zip(STRIPS, kit, tempco):
        body, heads, body_factor, head_tempco = hand(w, l, corner.res, corner.temp)
        # ngspice applies the heads' coefficients and drops the body's
        assert plain == pytest.approx(body + head_tempco * heads, rel=0.005)
        assert corrected == pytest.approx(body_factor * body + head_tempco * heads, rel=0.005)


def test_tempco_factor_by_hand_at_cold():
    line = extracted.tempco_line("X5 OUTA VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=8.225", "high", -40)
    _, _, body_factor, _ = hand(1.41, 8.225, "high", -40)
    factor = float(re.search(r"tcview\*\(([^)]*)\)", line).group(1)) + 1
    assert factor * 8.225 == pytest.approx(0.0592 + body_factor * (8.225 - 0.0592), rel=1e-6)
    assert line.startswith("X5 OUTA VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l={8.225*(1+tcview*(")


@pytest.mark.parametrize("line, message", [
    ("X1 a b 0 sky130_fd_pr__nokit l=2", "not an xhigh_po resistor"),
    ("X1 a b 0 sky130_fd_pr__res_xhigh_po_1p41 w=1.41", "has no l"),
    ("X1 a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=long", "'long' is not a number"),
    ("X1 a b 0 sky130_fd_pr__res_xhigh_po l=2", "with no w"),
    ("X1 a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=0.05", "leaves no body"),
])
def test_tempco_line_refuses_what_it_cannot_rewrite(line, message):
    with pytest.raises(ValueError, match=message):
        extracted.tempco_line(line, "typical", 125)


# NETLIST
@pytest.fixture
def fragment():
    return extracted.read((CASES / "receiver_extracted_style.spice").read_text(), "receiver")


def names(devices):
    return sorted(device.name for device in devices)


def test_bench_finds_pair_fingers_in_both_orientations_and_the_ota_output(bench, fragment):
    devices, ota = bench.find_devices(fragment)
    assert names(devices.rcv1_pair) == ["X0", "X1", "X2", "X3"]
    assert names(devices.rcv2_pair) == ["X7", "X8"]
    assert devices.margin.name == "X0"
    assert names(ota) == ["X10", "X9"]


def test_a_missing_pair_is_named(bench, fragment):
    fragment.body = [line for line in fragment.body if not line.startswith(("X7 ", "X1 ", "X0 "))]
    with pytest.raises(bench.BenchError, match="no pfet_01v8_lvt between S1 and OUTA"):
        bench.find_devices(fragment)


def test_a_missing_ota_output_is_named(bench, fragment):
    fragment.body = [line for line in fragment.body if not line.startswith("X10 ")]
    with pytest.raises(bench.BenchError, match="gate on OTAX"):
        bench.find_devices(fragment)


def test_prepared_netlist_opens_the_loop_and_rewrites_every_xhigh_po(bench):
    cell, _ = bench.prepare(CASES / "receiver_extracted_style.spice", "low", 125)
    text = cell.text()
    assert "X9 LOOP_OTA VSET OTAT VSS" in text and "X10 VDDRX OTAX LOOP_OTA VDDRX" in text
    assert "X11 TD1 PBIAS VDDRX VDDRX" in text
    assert "Vloop PBIAS LOOP_OTA 0" in text and "Iloop 0 PBIAS dc 0 ac 0" in text
    assert len(re.findall(r"l=\{8\.225\*\(1\+tcview\*\(-0\.\d+\)\)\}", text)) == 2
    assert "Cw1 PBIAS VDDRX 3.4e-16" in text


def test_a_netlist_without_the_receiver_fails(bench, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt nokit a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(extracted.NetlistError, match="no .subckt receiver .it has nokit"):
        bench.prepare(path, "typical", 27)


# OPERATING POINT CHOICE
GOOD = {"S1": 0.68, "OUTA": 0.31, "OUTB": 0.31, "VSR": 0.68, "VDR": 0.3, "VSET": 0.3, "PBIAS": 0.59}


class Scripted:
    """Stands in for the ngspice session: each solver option set returns its own point."""

    def __init__(self, bench, seeded, stepped):
        self.points = {bench.PLAIN: seeded, bench.STEPPED: stepped}
        self.node = bench.node
        self.options = None
        self.solves = []

    def run(self, *commands, what=None):
        for command in commands:
            if command.startswith("option"):
                self.options = command
            elif command == "op":
                self.solves.append(self.options)

    def vectors(self, name, *names, what=None):
        point = self.points[self.options]
        return {self.node(net): np.array([value]) for net, value in point.items()}


def test_a_point_in_range_is_taken_at_once(bench):
    session = Scripted(bench, GOOD, GOOD | {"S1": 0.9})
    assert bench.solve(session, "op")[bench.node("S1")][0] == 0.68
    assert session.solves == [bench.PLAIN]


def test_a_false_seeded_point_is_solved_again_by_stepping(bench):
    session = Scripted(bench, GOOD | {"VSR": 2.075, "VDR": 2.245}, GOOD)
    assert bench.solve(session, "op")[bench.node("VSR")][0] == 0.68
    assert session.solves == [bench.PLAIN, bench.STEPPED] and session.options == bench.STEPPED


def test_an_out_of_range_point_that_both_solves_reach_is_measured(bench, capsys):
    fault = GOOD | {"OUTA": 0.7356}
    session = Scripted(bench, fault, fault | {"OUTA": 0.7359})
    assert bench.solve(session, "op")[bench.node("OUTA")][0] == pytest.approx(0.7356)
    assert session.options == bench.PLAIN
    assert "OUTA is 0.7356 V, outside 0.12 to 0.5 V" in capsys.readouterr().err


def test_an_out_of_range_point_whose_other_solve_leaves_the_rails_is_measured(bench):
    session = Scripted(bench, GOOD | {"OUTA": 0.7356}, GOOD | {"OUTA": 0.7356, "VSR": 2.075})
    assert bench.solve(session, "op")[bench.node("OUTA")][0] == pytest.approx(0.7356)
    assert session.options == bench.PLAIN


@pytest.mark.parametrize("seeded, stepped", [
    (GOOD | {"OUTA": 0.7356}, GOOD | {"OUTA": 0.7356 + 0.0011}),
    (GOOD | {"VSR": 2.075}, GOOD | {"VDR": -0.051}),
])
def test_points_that_disagree_or_leave_the_rails_fail_the_run(bench, seeded, stepped):
    with pytest.raises(bench.BenchError, match="no operating point in range, seeded .* or stepped"):
        bench.solve(Scripted(bench, seeded, stepped), "op")


# BENCH RUNS
def settings(folder, corner, netlist, seed=""):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n" + sky130.model_header(corner.process, corner.res, corner.cap)
                      + f".option seed={seed or 1}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    passive = {"typical": "typ"}
    return dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                SIGNOFF_CORNER=corner.name, SIGNOFF_PROCESS=corner.process, SIGNOFF_VDD=f"{corner.vdd:g}",
                SIGNOFF_TEMP=f"{corner.temp:g}", SIGNOFF_RES=passive.get(corner.res, corner.res),
                SIGNOFF_CAP=passive.get(corner.cap, corner.cap), SIGNOFF_SEED=seed, PYTHONPATH=str(ROOT))


def run_bench(environment):
    done = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return done, {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def hot_runs(tmp_path_factory):
    """Corner runs of the schematic-level receiver at the two hot corners of the review's findings."""
    runs = {}
    for name in ("ss_hot", "ff_hot"):
        corner = spec.corners([name])[0]
        runs[name] = run_bench(settings(tmp_path_factory.mktemp(name), corner, CASES / "receiver_schematic.spice"))
    return runs


def test_corner_run_prints_every_figure(hot_runs):
    done, figures = hot_runs["ff_hot"]
    assert done.returncode == 0, done.stderr
    assert set(figures) == CORNER_FIGURES
    assert all(math.isfinite(value) for value in figures.values())
    assert len(done.stdout.splitlines()) == len(CORNER_FIGURES)
    assert figures["vset_v"] == pytest.approx(0.3, abs=0.01)


# Design review, findings 2, 12 and 17: the pair keeps the headroom rule and the gain at ff_hot in both views
def test_rcv1_at_ff_hot_keeps_its_margin_and_gain_in_both_views(hot_runs):
    done, figures = hot_runs["ff_hot"]
    assert done.returncode == 0, done.stderr
    assert figures["margin_mv"] >= 90 and figures["margin_mv_tc"] >= 90
    assert figures["rcv1_gain"] >= 2.5 and figures["rcv1_gain_tc"] >= 2.5


# Design review, finding 3: RCV-1 with RCV-2 as its load, from the bench's .ac
@pytest.mark.xfail(strict=True, reason="cabix:miss:rcv1_bandwidth_with_rcv2")
@pytest.mark.parametrize("name", ["ss_hot", "ff_hot"])
def test_rcv1_bandwidth_with_rcv2_is_350_mhz_at_the_hot_corners(hot_runs, name):
    done, figures = hot_runs[name]
    assert done.returncode == 0, done.stderr
    assert figures["rcv1_bw_mhz"] >= 350


def test_sample_run_leaves_out_the_corner_only_figures(tmp_path):
    corner = spec.corners(["tt"])[0]
    done, figures = run_bench(settings(tmp_path / "tt", corner, CASES / "receiver_schematic.spice", seed="7"))
    assert done.returncode == 0, done.stderr
    assert set(figures) == SAMPLE_FIGURES


def test_an_open_load_gives_failing_figures_not_a_void_run(tmp_path):
    corner = spec.corners(["tt"])[0]
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "receiver_schematic.spice").read_text().replace("X5 OUTA VSS VSS", "X5 OUTA OPEN VSS"))
    done, figures = run_bench(settings(tmp_path / "tt", corner, netlist, seed="1"))
    assert done.returncode == 0, done.stderr
    assert "measured out of range, as no other solve contradicts it: OUTA is" in done.stderr
    assert set(figures) == SAMPLE_FIGURES
    assert figures["rcv1_gain"] < 1 and abs(figures["offset_mv"]) == pytest.approx(45)


def test_bench_without_signoff_settings_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done, figures = run_bench(dict(environment, PYTHONPATH=str(ROOT)))
    assert done.returncode == 1 and not figures
    assert "SIGNOFF_HEADER" in done.stderr


def test_bench_on_a_broken_netlist_fails_with_its_reason(tmp_path):
    corner = spec.corners(["tt"])[0]
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "receiver_extracted_style.spice").read_text().replace("X9 PBIAS", "X9 NOWHERE"))
    done, figures = run_bench(settings(tmp_path / "tt", corner, netlist))
    assert done.returncode == 1 and not figures
    assert "no OTA output device with its gate on VSET" in done.stderr
