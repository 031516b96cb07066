import math
import re
from pathlib import Path

import numpy as np
import pytest

from cabix import spec
from cabix.cli import main
from cabix.lut.table import LutError
from cabix.size import common, rcv2

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LUT = str(ROOT / "build" / "lut")


def size(capsys, tmp_path, *options):
    out = tmp_path / "sizes.toml"
    code = main(["size", "rcv2", *options, "--lut", LUT, "--jobs", "2", "--out", str(out)])
    printed = capsys.readouterr()
    return code, printed.out, printed.err, out


# TABLE POINTS
def test_values_match_lookup():
    table = common.tables("nfet_03v3_nvt", 4.0, 0.9, spec.corners(["tt"]), rcv2.VDD, rcv2.PAIR_VSB, LUT, 2)["tt"]
    vds, vsb, vgs = np.array([0.5, 0.33, 0.71]), np.array([0.3, 0.17, 0.55]), np.array([0.1, 0.013, -0.2])
    found = table.values(0.9, vds, vsb, vgs)
    for name in ("ID", "GM", "GDS", "CDD", "VDSAT"):
        expected = [float(table.lookup(name, 0.9, VDS=a, VSB=b, VGS=c)) for a, b, c in zip(vds, vsb, vgs)]
        assert found[name] == pytest.approx(expected, rel=1e-12)
    with pytest.raises(LutError, match="VSB = 0.95 V is outside the table"):
        table.values(0.9, 0.5, 0.95, 0.1)


# CHOICES
def test_least_current_either_order():
    currents, holds = [30e-6, 20e-6, 50e-6], [True, True, True]
    assert rcv2.least_current(currents, holds) == 1
    assert rcv2.least_current(currents[::-1], holds[::-1]) == 1
    assert rcv2.least_current([20e-6, 30e-6], [True, True]) == 0
    assert rcv2.least_current([30e-6, 20e-6], [True, True]) == 1


def test_least_current_skips_what_misses():
    assert rcv2.least_current([20e-6, 30e-6], [False, True]) == 1
    assert rcv2.least_current([math.inf, 30e-6], [True, True]) == 1
    assert rcv2.least_current([20e-6, 30e-6], [False, False]) is None


def test_worst_corner_either_order():
    assert rcv2.worst([0.03, -0.01]) == 1
    assert rcv2.worst([-0.01, 0.03]) == 0
    assert rcv2.worst([0.02, 0.03, -0.01]) == 2
    assert rcv2.worst([-0.01, 0.03, 0.02]) == 0


# LIMITS OF ONE POINT
def point(**change):
    op = {"INSIDE": True, "GAIN": 5.0, "PAIR": 0.0, "MIRROR": 0.0, "TAIL": 0.0}
    op.update(change)
    return {key: np.atleast_1d(value) for key, value in op.items()}


@pytest.mark.parametrize("change, held", [
    ({}, True),
    ({"GAIN": 5.0 - 1e-6}, False),
    ({"PAIR": -1e-6}, False),
    ({"MIRROR": -1e-6}, False),
    ({"TAIL": -1e-6}, False),
    ({"INSIDE": False}, False),
])
def test_holds_at_the_edge(change, held):
    request = rcv2.Request(5.0, 20e-15, 500e6, (10.0,), None, 12.0, None, 4.0, 0.9)
    assert bool(rcv2.holds(request, point(**change))[0]) is held


def stage_point():
    per_finger = {"GM1_ID": 15.0, "GDS1_ID": 0.9, "GM3_ID": 8.0, "GDS3_ID": 0.6, "C1": 2.3e-15, "C3": 1.0e-15,
                  "CP": 2.3e-15, "CM": 4.0e-15}
    return {key: np.atleast_1d(value) for key, value in per_finger.items()}


def test_response_against_hand_figures():
    op = stage_point()
    gain, _ = rcv2.response(op, 20e-6, 4, 10, 20e-15)
    assert gain[0] == pytest.approx(15.0 / 1.5 * (8.0 + 0.3) / 8.6)

    # A large load leaves the output pole alone: gds1 + gds3, less the pair's drain seen through the mirror
    _, slow = rcv2.response(op, 20e-6, 4, 10, 1e-9)
    conductance = 1.5 * 20e-6 / (1 + 0.9 / (2 * 8.6))
    assert slow[0] == pytest.approx(conductance / (2 * math.pi * (1e-9 + 4 * 2.3e-15 + 10 * 1.0e-15)), rel=1e-3)


def test_need_is_the_least_current():
    request = rcv2.Request(5.0, 20e-15, 500e6, (10.0,), None, 12.0, None, 4.0, 0.9)
    op = stage_point()
    j1, j3 = np.array([5e-6]), np.array([8e-6])
    current = rcv2.need(request, op, j1, j3)[0]
    _, enough = rcv2.response(op, current, current / j1, current / j3, request.cl)
    _, short = rcv2.response(op, 0.999 * current, 0.999 * current / j1, 0.999 * current / j3, request.cl)
    assert enough[0] >= request.bandwidth > short[0]
    assert rcv2.need(request, op, np.array([1e-9]), j3)[0] == math.inf


# REQUESTS THAT FAIL AT ONCE
@pytest.mark.parametrize("options, message", [
    (["--areq", "5", "--cl", "abc"], "--cl 'abc' is not a number"),
    (["--areq", "0", "--cl", "20f"], "--areq 0 must be above zero"),
    (["--areq", "5", "--cl", "20f", "--vic", "1.5"], "--vic 1.5 V is not between 0 and 1.2 V"),
    (["--areq", "5", "--cl", "20f", "--rcv1", str(CASES / "absent.toml")], "absent.toml is missing"),
    (["--areq", "5", "--cl", "20f", "--rcv1", str(CASES / "rcv1_garbled.toml")],
     "voc_tempco = 'low' is not a voltage"),
    (["--areq", "5", "--cl", "20f", "--rcv1", str(ROOT / "pyproject.toml")], "has no [rcv1.corner.*] tables"),
    (["--areq", "5", "--cl", "20f", "--well", "vdd"], "only --topology complementary has one"),
])
def test_request_fails_at_once(capsys, tmp_path, options, message):
    code, out, err, sizes = size(capsys, tmp_path, *options)
    assert code == 1
    assert message in err
    assert "sweeping" not in err
    assert not sizes.exists()


def test_mirror_gm_id_out_of_reach_fails(capsys, tmp_path):
    code, out, err, sizes = size(capsys, tmp_path, "--areq", "5", "--cl", "20f", "--gmid3", "40", "--corners", "tt")
    assert code == 1
    assert "--gmid3 40 S/A is out of reach" in err
    assert not sizes.exists()


# FINDING 3
def test_50_ff_under_40_ua_has_no_point_at_125_c(capsys, tmp_path):
    code, out, err, sizes = size(capsys, tmp_path, "--areq", "5", "--cl", "50f", "--imax", "40u")
    assert code == 1
    assert not sizes.exists()
    found = re.search(r"nfet_03v3_nvt pair at ([\w, ]+): 50 fF at gain 5 and 350 MHz needs gm/ID of at least "
                      r"([\d.]+) S/A at 20 uA per side, and the table reaches ([\d.]+) S/A at most at (\w+)", err)
    assert found, err
    assert found.group(1).split(", ") == ["tt_hot", "ss_hot", "ff_hot"]
    assert float(found.group(2)) == pytest.approx(27.5, abs=0.05)
    assert float(found.group(3)) < float(found.group(2))
    assert "gm/ID ceiling of the pair at the hot corners" in out


# FINDING 1
@pytest.mark.parametrize("topology, device, corner", [
    ("lvt", "nfet_01v8 tail", "ss_cold"),
    ("complementary", "pfet_01v8_lvt pair", "ff_hot"),
])
def test_old_topologies_have_no_point(capsys, tmp_path, topology, device, corner):
    code, out, err, sizes = size(capsys, tmp_path, "--areq", "5", "--cl", "20f", "--topology", topology)
    assert code == 1
    assert not sizes.exists()
    found = re.search(rf"{device} at {corner}: .* (\d+) mV short", err)
    assert found, err
    assert int(found.group(1)) > 0


def test_native_run_says_why_the_others_have_no_point(capsys, tmp_path):
    code, out, err, sizes = size(capsys, tmp_path, "--areq", "5", "--cl", "20f")
    assert code == 1 and "no design point" in err
    assert re.search(r"^lvt \(nfet_01v8_lvt pair, pfet_01v8_lvt mirror\): no design point; .* at ss_cold: "
                     r".* \d+ mV short$", out, re.M)
    assert re.search(r"^complementary \(pfet_01v8_lvt pair, nfet_01v8_lvt mirror\): no design point; .* at ff_hot: "
                     r".* \d+ mV short$", out, re.M)


# JUST PAST THE GAIN
def test_gain_just_past_the_largest_fails(capsys, tmp_path):
    code, out, err, _ = size(capsys, tmp_path, "--areq", "1000", "--cl", "20f", "--corners", "tt")
    found = re.search(r"gain ([\d.]+) as sized .* no point of the sweep that meets the rest has more gain", err)
    assert code == 1 and found, err
    largest = float(found.group(1))
    code, out, err, sizes = size(capsys, tmp_path, "--areq", f"{largest * 1.001:.6g}", "--cl", "20f", "--corners", "tt")
    assert code == 1 and not sizes.exists()
    code, out, err, sizes = size(capsys, tmp_path, "--areq", f"{largest * 0.999:.6g}", "--cl", "20f", "--corners", "tt")
    assert code == 0, err
    assert sizes.exists()


# RCV-1'S OUTPUT AS THE INPUT
def test_rcv1_views_are_both_held(capsys, tmp_path):
    code, out, err, sizes = size(capsys, tmp_path, "--areq", "5", "--cl", "20f", "--l", "0.6",
                                 "--rcv1", str(CASES / "rcv1_sizes.toml"), "--corners", "tt,tt_hot")
    assert code == 0, err
    assert re.search(r"^tt_hot +kit +0\.309 ", out, re.M)
    assert re.search(r"^tt_hot +tempco +0\.306 ", out, re.M)
    assert not re.search(r"^tt +tempco", out, re.M)
    text = sizes.read_text()
    assert "[rcv2.corner.tt_hot.tempco]" in text


# CHECK
def test_check_at_one_corner(capsys, tmp_path):
    code, out, err, sizes = size(capsys, tmp_path, "--areq", "5", "--cl", "20f", "--l", "0.6", "--corners", "tt",
                                 "--check")
    assert code == 0, err
    errors = dict(re.findall(r"^(\w+)_err_pct = ([\d.]+)$", out, re.M))
    assert float(errors["gain"]) < 5
    assert float(errors["current"]) < 5
    assert float(errors["bandwidth"]) < 5
