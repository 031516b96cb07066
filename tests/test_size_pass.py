import re
import tomllib
from pathlib import Path

import pytest

from cabix import cli, spec
from cabix.size import common, pass_device

ROOT = Path(__file__).resolve().parent.parent
LUT = str(ROOT / "build" / "lut")
CASES = Path(__file__).resolve().parent / "cases"


def size(capsys, tmp_path, *arguments):
    out = tmp_path / "sizes.toml"
    code = cli.main(["size", "pass", *arguments, "--lut", LUT, "--out", str(out), "--jobs", "2"])
    captured = capsys.readouterr()
    sizes = tomllib.loads(out.read_text())["pass"] if out.is_file() else None
    return code, captured.out, captured.err, sizes


@pytest.fixture
def no_tables(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a table was read")

    monkeypatch.setattr(common, "tables", refuse)
    monkeypatch.setattr(common, "simulate", refuse)


def ron_one(corner):
    """Algorithm 3's Ron of one finger, by hand from the table."""
    [point] = spec.corners([corner])
    table = common.tables("nfet_03v3_nvt", 100.0, 0.5, [point], vdd=1.98, vsb=1.2, root=LUT, jobs=2)[corner]
    vds = point.vdd - 1.2
    return vds / float(table.lookup("ID", L=0.5, VDS=vds, VSB=1.2, VGS=point.vdd - 0.15 - 1.2))


# ARGUMENTS
@pytest.mark.parametrize("rreq, reason", [
    ("0", "--rreq 0 must be above zero"),
    ("-5", "--rreq -5 must be above zero"),
    ("abc", "--rreq 'abc' is not a number"),
    ("nan", "--rreq 'nan' is not a number"),
])
def test_bad_rreq_fails_before_any_table(capsys, tmp_path, no_tables, rreq, reason):
    code, out, err, sizes = size(capsys, tmp_path, "--rreq", rreq)
    assert code == 1
    assert reason in err
    assert out == "" and sizes is None


def test_unknown_device_is_named(capsys, tmp_path, no_tables):
    code, _, err, sizes = size(capsys, tmp_path, "--dev", "nokit", "--rreq", "646")
    assert code == 1
    assert "device 'nokit' is not in the sky130 device table" in err
    assert sizes is None


def test_pmos_pass_device_is_refused(capsys, tmp_path, no_tables):
    code, _, err, _ = size(capsys, tmp_path, "--dev", "pfet_01v8_lvt", "--rreq", "646")
    assert code == 1
    assert "pfet_01v8_lvt is a PMOS device" in err


@pytest.mark.parametrize("option, value, reason", [
    ("--l", "0.7", "L = 0.7 um is above 0.6 um"),
    ("--w", "120", "W per finger = 120.000 um is above the widest model bin"),
    ("--max-fingers", "0", "--max-fingers 0 must be at least 1"),
    ("--max-fingers", "many", "--max-fingers 'many' is not a whole number"),
    ("--droop", "0", "--droop 0 must be above zero"),
    ("--vout", "1.7", "--vout 1.7 V leaves no dropout at ss_cold"),
])
def test_bad_size_or_bias_fails_before_any_table(capsys, tmp_path, no_tables, option, value, reason):
    code, _, err, _ = size(capsys, tmp_path, "--rreq", "646", option, value)
    assert code == 1
    assert reason in err


# ALGORITHM 3
def test_algorithm3_at_the_boundary():
    ron = {"ss_cold": 300.0, "tt": 100.0}
    assert pass_device.algorithm3(ron, 100.0, 32) == 3
    assert pass_device.algorithm3(ron, 99.99, 32) == 4
    assert pass_device.algorithm3(ron, 100.0, 2) is None


def test_worst_corner_in_both_orders():
    assert pass_device.worst({"ss_cold": 2.0, "tt": 1.0}) == "ss_cold"
    assert pass_device.worst({"tt": 1.0, "ss_cold": 2.0}) == "ss_cold"


def test_droop_sizing_stops_at_the_budget_or_the_cap():
    steps = {1: {"a": 0.070, "b": 0.050}, 2: {"a": 0.061, "b": 0.040}, 3: {"a": 0.059, "b": 0.041}}
    assert pass_device.droop_sizing(steps.get, 1, 0.060, 3) == 3
    assert pass_device.droop_sizing(steps.get, 1, 0.058, 3) is None
    assert pass_device.droop_sizing(steps.get, 2, 0.0615, 3) == 2


def test_rreq_just_past_the_limit(capsys, tmp_path):
    three = ron_one("ss_cold") / 3
    above = size(capsys, tmp_path, "--rreq", f"{three * 1.0001:.6f}", "--corners", "ss_cold,tt")
    below = size(capsys, tmp_path, "--rreq", f"{three * 0.9999:.6f}", "--corners", "ss_cold,tt")
    assert above[0] == 0 and above[3]["fingers_ron"] == 3
    assert below[0] == 0 and below[3]["fingers_ron"] == 4


@pytest.mark.parametrize("corners", ["ss_cold,tt", "tt,ss_cold"])
def test_worst_corner_named_whichever_comes_first(capsys, tmp_path, corners):
    code, out, _, sizes = size(capsys, tmp_path, "--rreq", "100", "--corners", corners)
    assert code == 0
    assert "Algorithm 3: 2 fingers, worst corner ss_cold" in out
    assert "droop sizing: 2 fingers, worst corner tt" in out
    assert sizes["fingers"] == 2


@pytest.mark.parametrize("corners", ["ss_cold,tt", "tt,ss_cold"])
def test_finger_cap_names_the_corner_and_its_ron(capsys, tmp_path, corners):
    at_cap = ron_one("ss_cold") / 32
    code, out, err, sizes = size(capsys, tmp_path, "--rreq", f"{at_cap * 0.9:.4f}", "--corners", corners)
    assert code == 1
    assert f"Ron is {at_cap:.2f} Ohm at ss_cold with the cap of 32 fingers" in err
    assert "FAIL" in out and sizes is None


# DROOP (design review, finding 4)
def test_droop_budget_below_the_floor_fails(capsys, tmp_path):
    code, out, err, sizes = size(capsys, tmp_path, "--rreq", "646", "--droop", "30m",
                                 "--corners", "tt_hot,ss_hot,ff_hot")
    assert code == 1
    found = re.search(r"is ([0-9.]+) mV at (\w+) with the cap of 32 fingers .* over the 30 mV budget", err)
    assert found, err
    assert found.group(2) == "ss_hot"
    assert 40 < float(found.group(1)) < 55
    assert "n Ut ln(I2/I1)" in err
    assert out.count("FAIL") == 3 and sizes is None


def test_example_holds_the_default_budget_at_every_corner(capsys, tmp_path):
    code, out, err, sizes = size(capsys, tmp_path, "--dev", "nfet_03v3_nvt", "--rreq", "646")
    assert code == 0, err
    assert "FAIL" not in out
    assert sizes["fingers"] == max(sizes["fingers_ron"], sizes["fingers_droop"])
    assert sizes["total_width"] == pytest.approx(sizes["fingers"] * sizes["w"])
    assert set(sizes["corner"]) == {corner.name for corner in spec.corners()}
    for name, corner in sizes["corner"].items():
        assert corner["ron"] <= 646, name
        assert corner["step"] <= 0.060, name
        assert corner["step_half"] > corner["step"], name


# CHECK
def test_check_at_one_corner_within_five_percent(capsys, tmp_path):
    code, out, err, _ = size(capsys, tmp_path, "--rreq", "646", "--corners", "ss_hot", "--check")
    assert code == 0, err
    errors = {}
    for figure in ("drain current A", "VGS step V", "follower gain"):
        found = re.search(rf"^ss_hot\s+{re.escape(figure)}\s+\S+\s+\S+\s+([-+0-9.]+)$", out, re.M)
        assert found, figure
        errors[figure] = abs(float(found.group(1)))
    assert errors["drain current A"] < 5
    assert errors["VGS step V"] < 5
    assert re.search(r"^current_err_pct = [0-9.]+$", out, re.M)
    assert re.search(r"^gain_err_pct = [0-9.]+$", out, re.M)


def test_check_figure_missing_fails():
    req = {"corners": spec.corners(["tt"]), "vout": 1.2}
    points = {"tt": {"jds": 1e-3}}
    droops = {"tt": {"vgs1": -0.1, "vgs2": -0.05, "step": 0.05}}
    results = {"tt": {"drain_current": 1e-3, "gate_i1": 1.1, "follower_gain": 0.9}}
    with pytest.raises(RuntimeError, match="check run at tt printed no gate_i2"):
        pass_device.check_rows(req, points, droops, {"tt": 0.9}, 1, results)


def test_check_with_a_garbled_header_fails(capsys, tmp_path):
    code, _, err, _ = size(capsys, tmp_path, "--rreq", "646", "--corners", "tt", "--check",
                           "--header", str(CASES / "garbled_header.spice"))
    assert code == 1
    assert "check run tt failed" in err


def test_check_with_a_missing_header_fails(capsys, tmp_path):
    code, _, err, _ = size(capsys, tmp_path, "--rreq", "646", "--corners", "tt", "--check",
                           "--header", str(tmp_path / "none.spice"))
    assert code == 1
    assert "none.spice is missing" in err
