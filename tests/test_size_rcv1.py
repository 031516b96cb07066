import argparse
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cabix import spec
from cabix.cli import main
from cabix.lut.resistor import Resistor
from cabix.pdk import sky130
from cabix.size import common, rcv1

ROOT = Path(__file__).resolve().parent.parent
LUT = ROOT / "build" / "lut"
CASES = Path(__file__).resolve().parent / "cases" / "rcv1"
CORNERS = [corner.name for corner in spec.corners()]


@pytest.fixture(scope="module", autouse=True)
def tables():
    """The sizer's own tables at every corner, swept once where they are missing."""
    corners = spec.corners()
    common.resistors(rcv1.LOAD_W, corners, LUT, jobs=2)
    common.tables(rcv1.DEVICE, 4.0, 1.0, corners, 1.2, 1.2, LUT, jobs=2)
    planning = rcv1.PLANNING_RCV2
    common.tables(planning["dev"], planning["w"], planning["l"], corners, 1.2, 0.6, LUT, jobs=2)


def size(capsys, *arguments, lut=LUT):
    code = main(["size", "rcv1", *arguments, "--lut", str(lut), "--jobs", "2"])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def table_rows(text):
    """Rows of the printed corner table by (corner, view), each a dict by column header."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("corner ") and "margin mV" in line)
    header = re.split(r"\s{2,}", lines[start].strip())
    rows = {}
    for line in lines[start + 2:]:
        if not line.strip():
            break
        cells = re.split(r"\s{2,}", line.strip())
        row = dict(zip(header, cells))
        rows[(row["corner"], row["view"])] = row
    return rows


def candidate(current, margins, gains=None, fingers=10, gmid=15.0, voc=0.3):
    """A candidate record whose rows are (corner, margin mV) pairs in the kit view."""
    gains = gains or [3.0] * len(margins)
    rows = tuple((corner, "kit", margin, gain, "held") for (corner, margin), gain in zip(margins, gains))
    return rcv1.Candidate(gmid, voc, fingers, current, rows)


# THE SPECIFICATION'S EXAMPLE
def test_example_has_no_design_point_and_names_device_corner_and_millivolts(capsys, tmp_path):
    out = tmp_path / "sizes.toml"
    code, text, error = size(capsys, "--areq", "2.5", "--voc", "0.6", "--out", str(out))
    assert code == 1
    found = re.search(r"pfet_01v8_lvt has no design point: VOC 0\.600 V leaves the pair in or near triode at "
                      r"([a-z_, ]+): \|VDS1\| short of VDSsat \+ 90 mV by (\d+) mV at (\w+)", error)
    assert found, error
    named = found.group(1).split(", ")
    assert "tt" in named and "ff_hot" in named
    assert int(found.group(2)) > 0 and found.group(3) in CORNERS
    assert not out.exists()
    assert "best point of tt" in text
    rows = table_rows(text)
    assert rows[("tt", "kit")]["result"].startswith("FAIL headroom")
    assert set(rows) == {(corner, view) for corner in CORNERS for view in ("kit", "tempco")}


def test_feasible_request_writes_sizes_with_voc_per_corner_and_view(capsys, tmp_path):
    out = tmp_path / "sizes.toml"
    code, text, error = size(capsys, "--areq", "2.5", "--voc", "0.28", "--out", str(out))
    assert code == 0, error
    data = tomllib.loads(out.read_text())["rcv1"]
    assert data["pair"]["dev"] == "pfet_01v8_lvt" and data["pair"]["fingers"] > 0
    assert data["load"]["dev"] == "res_xhigh_po" and data["load"]["w"] == 1.41
    for corner in CORNERS:
        entry = data["corner"][corner]
        assert entry["voc_kit"] == pytest.approx(0.28) and entry["voc_tempco"] == pytest.approx(0.28)
        assert entry["margin_mv_kit"] >= 0 and entry["gain_kit"] >= 2.5 and entry["gain_tempco"] >= 2.5
        assert entry["cload_kit"] > 1e-15
    assert all(row["result"] == "pass" for row in table_rows(text).values())


# A REQUEST JUST PAST THE LIMIT
def test_areq_just_above_the_largest_gain_fails_and_just_below_holds(capsys, tmp_path):
    args = ["--voc", "0.3", "--corners", "tt"]
    req = rcv1.request(_arguments("--areq", "1", *args))
    planes, load, _ = rcv1.prepare(req, spec.corners(["tt"]), LUT, 2)
    candidates, _ = rcv1.sweep(req, planes, load, spec.corners(["tt"]), everything=True)
    _, (corner, view, _, largest, _) = rcv1.largest_gain(candidates)
    assert corner == "tt" and largest > 2.5

    out = tmp_path / "sizes.toml"
    code, _, error = size(capsys, "--areq", f"{largest + 0.001:.4f}", *args, "--out", str(out))
    assert code == 1 and not out.exists()
    assert f"at most {largest:.3f}" in error and "tt" in error
    code, text, error = size(capsys, "--areq", f"{largest - 0.001:.4f}", *args, "--out", str(out))
    assert code == 0, error
    assert min(float(row["gain"]) for row in table_rows(text).values()) >= largest - 0.001


def _arguments(*arguments):
    parser = argparse.ArgumentParser()
    rcv1.add_arguments(parser)
    common.add_common(parser)
    return parser.parse_args(list(arguments))


# THE CHOICE
def test_least_current_wins_in_both_orders():
    low = candidate(20e-6, [("tt", 10.0), ("ff_hot", 5.0)])
    high = candidate(30e-6, [("tt", 90.0), ("ff_hot", 80.0)])
    assert rcv1.choose([low, high], 2.5) is low
    assert rcv1.choose([high, low], 2.5) is low


def test_equal_currents_take_the_larger_worst_margin_in_both_orders():
    thin = candidate(20e-6, [("tt", 90.0), ("ff_hot", 2.0)], fingers=40)
    wide = candidate(20e-6, [("tt", 30.0), ("ff_hot", 25.0)], fingers=41)
    assert rcv1.choose([thin, wide], 2.5) is wide
    assert rcv1.choose([wide, thin], 2.5) is wide


def test_a_failing_candidate_is_never_chosen_whatever_its_current():
    short_gain = candidate(10e-6, [("tt", 50.0), ("ff_hot", 40.0)], gains=[3.0, 2.49])
    short_room = candidate(12e-6, [("tt", 50.0), ("ff_hot", -1.0)])
    held = candidate(30e-6, [("tt", 50.0), ("ff_hot", 0.0)], gains=[3.0, 2.5])
    for order in ([short_gain, short_room, held], [held, short_room, short_gain]):
        assert rcv1.choose(order, 2.5) is held
    assert rcv1.choose([short_gain, short_room], 2.5) is None


def test_worst_corner_is_named_whichever_corner_comes_first():
    rows = [("ff_hot", "kit", -12.0, 2.1, "held"), ("tt", "kit", 30.0, 3.0, "held"),
            ("ss_cold", "tempco", -3.0, 3.5, "held")]
    for order in (rows, rows[::-1], rows[1:] + rows[:1]):
        assert rcv1.worst(order)[0] == "ff_hot"
        assert rcv1.worst(order, key=3)[0] == "ff_hot"


def test_largest_gain_and_nearest_point_in_both_orders():
    a = candidate(20e-6, [("tt", 10.0), ("ff_hot", 5.0)], gains=[3.0, 2.2])
    b = candidate(25e-6, [("tt", 10.0), ("ff_hot", 5.0)], gains=[3.0, 2.4])
    c = candidate(15e-6, [("tt", 10.0), ("ff_hot", -4.0)], gains=[3.0, 2.9])
    for order in ([a, b, c], [c, b, a]):
        point, row = rcv1.largest_gain(order)
        assert point is b and row[0] == "ff_hot" and row[3] == 2.4
        assert rcv1.nearest(order, 2.5) is b


# FINDING 2
def test_finding_2_point_that_holds_prints_vs1_minus_voc1_and_margin(capsys, tmp_path):
    code, text, error = size(capsys, "--areq", "2.5", "--voc", "0.28", "--corners", "ff_hot,ss_cold",
                             "--out", str(tmp_path / "sizes.toml"))
    assert code == 0, error
    rows = table_rows(text)
    assert set(rows) == {(corner, view) for corner in ("ff_hot", "ss_cold") for view in ("kit", "tempco")}
    for row in rows.values():
        assert float(row["VS1-VOC1 V"]) == pytest.approx(float(row["VS1 V"]) - float(row["VOC V"]), abs=1.5e-3)
        margin = float(row["VS1-VOC1 V"]) - float(row["VDSsat V"]) - 0.090
        assert float(row["margin mV"]) == pytest.approx(1e3 * margin, abs=1.5)
        assert float(row["margin mV"]) >= 0


def test_finding_2_voc_that_leaves_ff_hot_in_triode_names_ff_hot(capsys, tmp_path):
    code, text, error = size(capsys, "--areq", "2.5", "--voc", "0.35", "--corners", "ff_hot,ss_cold",
                             "--out", str(tmp_path / "sizes.toml"))
    assert code == 1
    found = re.search(r"in or near triode at ([a-z_, ]+): \|VDS1\| short of VDSsat \+ 90 mV by (\d+) mV at ff_hot",
                      error)
    assert found, error
    assert found.group(1) == "ff_hot" and int(found.group(2)) > 0
    rows = table_rows(text)
    assert rows[("ss_cold", "kit")]["result"] == "pass"
    assert "headroom" in rows[("ff_hot", "kit")]["result"]


# RESISTOR VIEWS
def test_mirror_tail_puts_ff_hot_voc_lower_in_the_tempco_view(capsys, tmp_path):
    out = tmp_path / "sizes.toml"
    code, _, error = size(capsys, "--areq", "2.5", "--voc", "0.3", "--tail", "mirror", "--out", str(out))
    assert code == 0, error
    hot = tomllib.loads(out.read_text())["rcv1"]["corner"]["ff_hot"]
    assert hot["voc_tempco"] < hot["voc_kit"]
    assert hot["voc_tempco"] / hot["voc_kit"] == pytest.approx(hot["rl_tempco"] / hot["rl_kit"], rel=1e-6)
    assert 0.78 < hot["rl_tempco"] / hot["rl_kit"] < 0.82
    assert hot["id_tempco"] == pytest.approx(hot["id_kit"], rel=1e-9)


def test_replica_tail_holds_voc_in_both_views(capsys, tmp_path):
    out = tmp_path / "sizes.toml"
    code, _, error = size(capsys, "--areq", "2.5", "--voc", "0.28", "--out", str(out))
    assert code == 0, error
    for corner, entry in tomllib.loads(out.read_text())["rcv1"]["corner"].items():
        assert entry["voc_kit"] == entry["voc_tempco"] == pytest.approx(0.28), corner
        assert entry["id_tempco"] / entry["id_kit"] == pytest.approx(entry["rl_kit"] / entry["rl_tempco"]), corner


# FINDING 13
# Body tc1 = -1.47e-3 - 5e-7 Rs and tc2 = 2.7e-6; head tc1 = -4.3e-4 and tc2 = -1.3e-5; tnom 25 C.
# Rs 2000: body tc1 = -2.47e-3. At -40 C (dT -65): 1 + 0.16055 + 0.0114075 = 1.1719575.
#          At 125 C (dT 100): 1 - 0.247 + 0.027 = 0.78.
# Rs 2300: body tc1 = -2.62e-3. At -40 C: 1 + 0.1703 + 0.0114075 = 1.1817075. At 125 C: 1 - 0.262 + 0.027 = 0.765.
# Head at -40 C: 1 + 0.02795 - 0.054925 = 0.973025. At 125 C: 1 - 0.043 - 0.13 = 0.827.
HAND = {
    (2000, "m40"): (1.1719575, 0.973025),
    (2000, "t125"): (0.78, 0.827),
    (2300, "m40"): (1.1817075, 0.973025),
    (2300, "t125"): (0.765, 0.827),
}


@pytest.mark.parametrize("sheet, temp", list(HAND))
def test_finding_13_tempco_view_against_the_hand_calculation(sheet, temp):
    body, head = HAND[(sheet, temp)]
    resistor = Resistor(CASES / f"xhigh_po_rs{sheet}_{temp}.json")
    length = 8.225
    kit = -87.9004 + 1477.1194 * length + 2 * 68.0897
    corrected = body * (-87.9004 + 1477.1194 * length) + 2 * head * 68.0897
    assert resistor.value(length, "kit") == pytest.approx(kit, rel=1e-12)
    assert resistor.value(length, "tempco") == pytest.approx(corrected, rel=1e-12)
    assert resistor.length(corrected, "tempco") == pytest.approx(length, rel=1e-12)
    assert sky130.xhigh_po_factors(sheet, -40.0 if temp == "m40" else 125.0) == pytest.approx((body, head), rel=1e-12)


def test_finding_13_garbled_or_missing_resistor_table_fails():
    with pytest.raises(ValueError, match="can't be read"):
        Resistor(CASES / "xhigh_po_garbled.json")
    with pytest.raises(ValueError, match="is missing"):
        Resistor(CASES / "xhigh_po_nokit.json")
    with pytest.raises(ValueError, match="resistor view 'nokit'"):
        Resistor(CASES / "xhigh_po_rs2000_m40.json").value(8.0, "nokit")


def test_garbled_resistor_table_stops_the_sizer(capsys, tmp_path):
    lut = tmp_path / "lut"
    for device in (rcv1.DEVICE, rcv1.PLANNING_RCV2["dev"]):
        (lut / device).parent.mkdir(parents=True, exist_ok=True)
        (lut / device).symlink_to(LUT / device)
    shutil.copytree(LUT / "res_xhigh_po", lut / "res_xhigh_po")
    garbled = lut / "res_xhigh_po" / "w1p41" / "tt.json"
    shutil.copy(CASES / "xhigh_po_garbled.json", garbled)
    code, text, error = size(capsys, "--areq", "2.5", "--voc", "0.28", "--out", str(tmp_path / "s.toml"), lut=lut)
    assert code == 1 and not (tmp_path / "s.toml").exists()
    assert f"resistor table {garbled} can't be read" in error


# CHECK AGAINST NGSPICE
def test_check_at_one_corner_within_five_percent(capsys, tmp_path):
    code, text, error = size(capsys, "--areq", "2.5", "--voc", "0.28", "--check", "ff_hot",
                             "--out", str(tmp_path / "sizes.toml"))
    assert code == 0, error
    figures = dict(re.findall(r"^(\w+_err_pct) = ([0-9.]+)$", text, re.M))
    assert float(figures["gain_err_pct"]) < 5
    assert float(figures["current_err_pct"]) < 5
    assert float(figures["voltage_err_pct"]) < 1
    checked = dict(re.findall(r"^ff_hot\s+(gain|id1 A|f-3dB Hz|pole Hz|VOC1 V|VS1 V)\s.*\s([-+][0-9.]+)$", text, re.M))
    assert sorted(checked) == sorted(["gain", "id1 A", "f-3dB Hz", "pole Hz", "VOC1 V", "VS1 V"])

    # the output pole is what the sizer predicts; the -3 dB point also holds the gate's feed-forward zero
    assert abs(float(checked["pole Hz"])) < 2


# ARGUMENTS AND INPUTS
@pytest.mark.parametrize("arguments, reason", [
    (["--areq", "abc"], "--areq 'abc' is not a number"),
    (["--areq", "2.5", "--voc", "-1"], "--voc -1 must be above zero"),
    (["--areq", "2.5", "--gmid", "20:10"], "--gmid '20:10' is not an increasing range"),
    (["--areq", "2.5", "--voc", "1.3"], "--voc 1.3 V must lie below --vdd 1.2 V"),
    (["--areq", "2.5", "--rl", "12x"], "--rl '12x' is not a number"),
    (["--areq", "2.5", "--l", "0.3"], "L = 0.300 um is below the shortest model bin"),
])
def test_garbled_argument_fails_at_once_with_its_reason(capsys, tmp_path, arguments, reason):
    code, text, error = size(capsys, *arguments, "--out", str(tmp_path / "sizes.toml"), lut=tmp_path / "nolut")
    assert code == 1
    assert reason in error
    assert text == "" and not (tmp_path / "nolut").exists()


def test_rcv2_sizes_file_gives_the_same_load_as_the_planning_pair(capsys, tmp_path):
    planning = tmp_path / "planning.toml"
    given = tmp_path / "given.toml"
    assert size(capsys, "--areq", "2.5", "--voc", "0.28", "--out", str(planning))[0] == 0
    code, text, error = size(capsys, "--areq", "2.5", "--voc", "0.28", "--rcv2", str(CASES / "rcv2_planning.toml"),
                             "--out", str(given))
    assert code == 0, error
    assert "RCV-2 pair of" in text
    first = tomllib.loads(planning.read_text())["rcv1"]["corner"]
    second = tomllib.loads(given.read_text())["rcv1"]["corner"]
    for corner in CORNERS:
        assert second[corner]["cload_kit"] == pytest.approx(first[corner]["cload_kit"], rel=1e-9)


@pytest.mark.parametrize("name, reason", [
    ("rcv2_garbled.toml", "can't be read"),
    ("rcv2_no_ff_hot.toml", "has no ff_hot"),
    ("rcv2_nokit.toml", "is missing"),
])
def test_missing_or_garbled_rcv2_file_fails(capsys, tmp_path, name, reason):
    code, _, error = size(capsys, "--areq", "2.5", "--voc", "0.28", "--rcv2", str(CASES / name),
                          "--out", str(tmp_path / "sizes.toml"))
    assert code == 1 and reason in error
    assert not (tmp_path / "sizes.toml").exists()


def test_cload_and_rcv2_exclude_each_other(capsys):
    with pytest.raises(SystemExit):
        main(["size", "rcv1", "--areq", "2.5", "--cload", "20f", "--rcv2", str(CASES / "rcv2_planning.toml")])
    assert "not allowed with argument" in capsys.readouterr().err


# THE PAPER'S SINGLE CORNER
def test_corners_tt_sizes_at_tt_alone(capsys, tmp_path):
    out = tmp_path / "sizes.toml"
    code, text, error = size(capsys, "--areq", "2.5", "--voc", "0.3", "--corners", "tt", "--out", str(out))
    assert code == 0, error
    assert set(table_rows(text)) == {("tt", "kit"), ("tt", "tempco")}
    assert list(tomllib.loads(out.read_text())["rcv1"]["corner"]) == ["tt"]


# TABLES AND SOLVER
def test_plane_interpolation_matches_the_table_lookup():
    table = common.tables(rcv1.DEVICE, 4.0, 1.0, spec.corners(["ff_hot"]), 1.2, 1.2, LUT)["ff_hot"]
    plane = rcv1.Plane(table, 1.0)
    vgs, vds, vsb = np.array([0.305, 0.52]), np.array([0.213, 0.447]), 0.77
    values = plane.at(["ID", "GM", "CDD"], vgs, vds, np.full(2, vsb))
    for name in ("ID", "GM", "CDD"):
        assert values[name] == pytest.approx(table.lookup(name, L=1.0, VDS=vds, VSB=vsb, VGS=vgs), rel=1e-9)


def test_solved_source_holds_equation_3_and_the_current():
    table = common.tables(rcv1.DEVICE, 4.0, 1.0, spec.corners(["ss_cold"]), 1.2, 1.2, LUT)["ss_cold"]
    plane = rcv1.Plane(table, 1.0)
    current, voc = np.array([1e-7, 5e-7, 2e-6]), np.array([0.2, 0.3, 0.4])
    vs1, status = rcv1.solve_current(plane, current, voc, 0.09, 1.2)
    assert list(status) == [rcv1.HELD] * 3
    vgs, vds, vsb = plane.bias(vs1, voc, 0.09, 1.2)
    assert vds == pytest.approx(vgs + 0.09 - voc)
    assert vsb == pytest.approx(1.2 - vs1)
    for index in range(3):
        found = table.lookup("ID", L=1.0, VDS=vds[index], VSB=vsb[index], VGS=vgs[index])
        assert found == pytest.approx(current[index], rel=1e-4)


def test_current_past_the_table_is_marked_not_solved():
    table = common.tables(rcv1.DEVICE, 4.0, 1.0, spec.corners(["tt"]), 1.2, 1.2, LUT)["tt"]
    plane = rcv1.Plane(table, 1.0)
    _, status = rcv1.solve_current(plane, np.array([1.0, 1e-8]), np.array([0.3, 1.15]), 0.09, 1.2)
    assert list(status) == [rcv1.OUTSIDE, rcv1.TRIODE]
