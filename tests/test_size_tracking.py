import argparse
import re
import shlex
import tomllib
from pathlib import Path

import pytest

from cabix import spec
from cabix.cli import main
from cabix.size import common, rcv1, rcv2

ROOT = Path(__file__).resolve().parent.parent
LUT = ROOT / "build" / "lut"
RCV1_SIZES = ROOT / "blocks" / "rcv1" / "sizes.toml"
RCV2_SIZES = ROOT / "blocks" / "rcv2" / "sizes.toml"
CORNERS = [corner.name for corner in spec.corners()]

RCV1_COMMAND = "rcv1 --areq 2.5 --tail tracking --fingers 48 --out blocks/rcv1/sizes.toml"
RCV2_COMMAND = ("rcv2 --areq 5 --cl 20f --l 0.57 --rcv1 blocks/rcv1/sizes.toml --mirror-l 1.0 --mirror-fingers 32 "
                "--tail-fingers 16 --out blocks/rcv2/sizes.toml")
TRACKING = ["--tail", "tracking", "--fingers", "48"]


def size(capsys, stage, *arguments, lut=LUT):
    code = main(["size", stage, *arguments, "--lut", str(lut), "--jobs", "2"])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def arguments(module, *given):
    parser = argparse.ArgumentParser()
    module.add_arguments(parser)
    common.add_common(parser)
    return parser.parse_args(list(given))


def command(text, out):
    """A committed command with its sizes file sent to out and its RCV-1 file taken from the project."""
    parts = shlex.split(text)
    parts[parts.index("--out") + 1] = str(out)
    if "--rcv1" in parts:
        parts[parts.index("--rcv1") + 1] = str(ROOT / parts[parts.index("--rcv1") + 1])
    return parts


# THE NETWORK EQUATION
# VOC1 = 17/4/2 x RL x (VSET / 8 RL + VSR / 6 RL) = 2.125 x (0.3 / 8 + VSR / 6)
#      = 0.0796875 V + 0.3541667 x VSR; the replica pair device carries 0.3 V / 8 RL over 6 fingers.
def test_tracking_solve_against_the_hand_calculation_at_ff_hot():
    req = rcv1.request(arguments(rcv1, "--areq", "2.5", *TRACKING))
    corners = spec.corners(["ff_hot"])
    planes, load, _ = rcv1.prepare(req, corners, LUT, 2)
    table = common.tables(rcv1.DEVICE, 4.0, 1.0, corners, 1.2, 1.2, LUT)["ff_hot"]
    rows = {row["view"]: row for row in rcv1.evaluate(req, planes, load, corners, rcv1.Candidate(0, 0, 48, 0, ()))}
    for view in ("kit", "tempco"):
        rl = load.ohms("ff_hot", view)
        entry = load.tracking[("ff_hot", view)]
        vsr = entry["vsr"]
        assert entry["voc"] == pytest.approx(0.0796875 + 0.35416667 * vsr, rel=1e-7)
        assert entry["itail"] == pytest.approx(17 / 4 * (0.3 / (8 * rl) + vsr / (6 * rl)), rel=1e-9)
        replica = table.lookup("ID", L=1.0, VDS=vsr - 0.3, VSB=1.2 - vsr, VGS=vsr - 0.09)
        assert replica == pytest.approx(0.3 / (8 * rl) / 6, rel=1e-3)

        row = rows[view]
        assert row["voc"] == entry["voc"] and row["id"] == pytest.approx(entry["voc"] / rl, rel=1e-12)
        pair = table.lookup("ID", L=1.0, VDS=row["vs1"] - row["voc"], VSB=1.2 - row["vs1"], VGS=row["vs1"] - 0.09)
        assert 48 * pair == pytest.approx(row["id"], rel=1e-3)
        assert row["margin"] == pytest.approx(row["vs1"] - row["voc"] - row["vdsat"] - 0.090, abs=1e-9)


def test_voc_differs_between_views_only_through_vsr():
    req = rcv1.request(arguments(rcv1, "--areq", "2.5", *TRACKING))
    _, load, _ = rcv1.prepare(req, spec.corners(), LUT, 2)
    for corner in CORNERS:
        kit, tempco = load.tracking[(corner, "kit")], load.tracking[(corner, "tempco")]
        assert tempco["voc"] - kit["voc"] == pytest.approx(0.35416667 * (tempco["vsr"] - kit["vsr"]), rel=1e-6)


# A REQUEST JUST PAST THE GAIN
def test_areq_just_past_the_least_gain_fails_naming_the_corner(capsys, tmp_path):
    out = tmp_path / "sizes.toml"
    code, _, error = size(capsys, "rcv1", "--areq", "1", *TRACKING, "--out", str(out))
    assert code == 0, error
    corners = tomllib.loads(out.read_text())["rcv1"]["corner"]
    gains = [(entry[f"gain_{view}"], name, view) for name, entry in corners.items() for view in ("kit", "tempco")]
    least, corner, view = min(gains)
    assert (corner, view) == ("ff_hot", "tempco")

    code, _, error = size(capsys, "rcv1", "--areq", f"{least + 0.001:.4f}", *TRACKING, "--out", str(out))
    assert code == 1
    assert f"gain short of {least + 0.001:.4f} at ff_hot (tempco view): at most {least:.3f}" in error
    assert "48 fingers" in error
    code, _, error = size(capsys, "rcv1", "--areq", f"{least - 0.001:.4f}", *TRACKING, "--out", str(out))
    assert code == 0, error


# GARBLED REQUESTS
@pytest.mark.parametrize("given, reason", [
    (["--fingers", "0"], "--fingers 0 must be above zero"),
    (["--fingers", "abc"], "--fingers 'abc' is not a whole number"),
    (["--fingers", "4.5"], "--fingers '4.5' is not a whole number"),
    (["--fingers", "-48"], "--fingers '-48' is not a whole number"),
    (["--tail", "tracking", "--voc", "0.3"], "--voc is set by the tracking tail's network"),
    (["--ratio", "17:4"], "--ratio sets the tracking tail; it needs --tail tracking"),
    (["--tail", "tracking", "--ratio", "17"], "--ratio '17' is not N:N"),
    (["--tail", "tracking", "--vset-tap", "16:16"], "the tap must lie below the top of the string"),
    (["--tail", "tracking", "--switch", "4:0.15:4"], "L = 0.150 um is below the shortest model bin"),
    (["--tail", "tracking", "--ota-pair", "4:0.57"], "--ota-pair '4:0.57' is not N:N:N"),
])
def test_garbled_tracking_request_fails_at_once(capsys, tmp_path, given, reason):
    out = tmp_path / "sizes.toml"
    code, text, error = size(capsys, "rcv1", "--areq", "2.5", *given, "--out", str(out), lut=tmp_path / "nolut")
    assert code == 1
    assert reason in error
    assert text == "" and not out.exists() and not (tmp_path / "nolut").exists()


def test_replica_device_in_triode_fails_naming_the_corner(capsys, tmp_path):
    out = tmp_path / "sizes.toml"
    code, _, error = size(capsys, "rcv1", "--areq", "2.5", *TRACKING, "--vset-tap", "12:16", "--out", str(out))
    assert code == 1 and not out.exists()
    assert re.search(r"the replica pair device \(6 fingers\) is in deep triode at \w+ \((kit|tempco) view\)", error)


# CHECK AGAINST THE WHOLE NETWORK
def test_tracking_check_simulates_the_network_at_ff_hot(capsys, tmp_path):
    code, text, error = size(capsys, "rcv1", "--areq", "2.5", *TRACKING, "--check", "ff_hot",
                             "--out", str(tmp_path / "sizes.toml"))
    assert code == 0, error
    simulated = {name: (float(predicted), float(value)) for name, predicted, value in
                 re.findall(r"^ff_hot\s+(gain|VOC1 V|VS1 V|VSR V|tail A|VDR V)\s+(\S+)\s+(\S+)", text, re.M)}
    assert sorted(simulated) == sorted(["gain", "VOC1 V", "VS1 V", "VSR V", "tail A", "VDR V"])
    for name in ("gain", "VOC1 V", "VS1 V", "VSR V", "tail A"):
        predicted, value = simulated[name]
        assert predicted == pytest.approx(value, rel=0.02), name

    # the OTA's own offset, which the sizer leaves out, lifts VDR above VSET
    assert 0.3 < simulated["VDR V"][1] < 0.32


# RCV-2 ON A TRACKING FILE
def test_rcv2_reads_both_views_of_the_tracking_file():
    args = arguments(rcv2, "--areq", "5", "--cl", "20f", "--rcv1", str(RCV1_SIZES))
    rows = rcv2.common_modes(args, spec.corners())
    corners = tomllib.loads(RCV1_SIZES.read_text())["rcv1"]["corner"]
    kit = {row.corner.name: row.vic for row in rows if row.view == "kit"}
    tempco = {row.corner.name: row.vic for row in rows if row.view == "tempco"}
    assert list(kit) == CORNERS
    assert {name: entry["voc_kit"] for name, entry in corners.items()} == kit
    differ = {name: entry["voc_tempco"] for name, entry in corners.items()
              if abs(entry["voc_tempco"] - entry["voc_kit"]) > 1e-6}
    assert differ == tempco and "ff_hot" in tempco and "tt_cold" in tempco


def test_rcv2_with_pins_that_hold_writes_the_stage_and_holds_both_views(capsys, tmp_path):
    out = tmp_path / "sizes.toml"
    code, text, error = size(capsys, "rcv2", "--areq", "5", "--cl", "20f", "--l", "0.57", "--rcv1", str(RCV1_SIZES),
                             "--mirror-l", "0.5", "--mirror-fingers", "16", "--tail-fingers", "32", "--out", str(out))
    assert code == 0, error
    data = tomllib.loads(out.read_text())["rcv2"]
    assert data["id"] == pytest.approx(80e-6) and data["tail"]["fingers"] == 32
    assert data["mirror"] == {"dev": "pfet_01v8_lvt", "w": 2.0, "l": 0.5, "fingers": 16}
    assert data["stage"] == {"pmos_dev": "pfet_01v8_lvt", "pmos_w": 2.0, "pmos_l": 0.5, "pmos_fingers": 4,
                             "nmos_dev": "nfet_01v8", "nmos_w": 2.0, "nmos_l": 1.0, "nmos_fingers": 4}
    assert data["switch"] == {"dev": "nfet_01v8", "w": 2.0, "l": 0.15, "fingers": 1}
    for name in CORNERS:
        assert data["corner"][name]["gain"] >= 5 and data["corner"][name]["bandwidth"] >= 350e6
    for name in ("tt_cold", "ff_hot"):
        assert data["corner"][name]["tempco"]["gain"] >= 5
    assert re.search(r"^ff_hot +tempco +0\.253 .* yes$", text, re.M)


@pytest.mark.parametrize("given, reason", [
    (["--tail-fingers", "0"], "--tail-fingers 0 must be above zero"),
    (["--mirror-fingers", "32"], "--mirror-fingers needs --tail-fingers"),
    (["--mirror-fingers", "30", "--tail-fingers", "16"], "--mirror-fingers 30: the output stage takes 1/4 of them"),
    (["--tail-fingers", "12"], "--tail-fingers 12: the output stage takes 1/8 of them"),
    (["--switch", "2:0.1:1"], "nfet_01v8: L = 0.100 um is below the shortest model bin"),
    (["--mirror-l", "abc"], "--mirror-l 'abc' is not a number"),
    (["--nb", "5u"], "--nb sets the tail's current with --tail-fingers"),
    (["--tail-fingers", "16", "--nb", "0"], "--nb 0 must be above zero"),
])
def test_garbled_rcv2_pins_fail_at_once(capsys, tmp_path, given, reason):
    out = tmp_path / "sizes.toml"
    code, _, error = size(capsys, "rcv2", "--areq", "5", "--cl", "20f", *given, "--out", str(out))
    assert code == 1
    assert reason in error
    assert "sweeping" not in error and not out.exists()


# CHOICES AT A FIXED CURRENT
def test_balanced_takes_the_largest_least_margin_in_both_orders():
    fingers, held, margin = [4, 6, 8], [True, True, True], [0.02, 0.10, 0.05]
    assert fingers[rcv2.balanced(fingers, held, margin)] == 6
    assert fingers[::-1][rcv2.balanced(fingers[::-1], held[::-1], margin[::-1])] == 6


def test_balanced_skips_what_misses_and_takes_fewer_fingers_of_equal_margins():
    assert rcv2.balanced([4, 6], [False, True], [0.5, 0.1]) == 1
    assert rcv2.balanced([4, 6], [False, False], [0.5, 0.1]) is None
    assert rcv2.balanced([6, 4], [True, True], [0.1, 0.1]) == 1
    assert rcv2.balanced([4, 6], [True, True], [0.1, 0.1]) == 0


def test_nearest_count_takes_the_softest_miss_then_the_least_shortfall_in_both_orders():
    fingers, ranks, sizes = [5, 6, 7], [1, 3, 3], [0.01, 2e8, 1.99e8]
    assert fingers[rcv2.nearest_count(fingers, ranks, sizes)] == 7
    assert fingers[::-1][rcv2.nearest_count(fingers[::-1], ranks[::-1], sizes[::-1])] == 7


# THE COMMITTED SIZES FILES
def device_sections(data, stage):
    return {key: value for key, value in data[stage].items() if isinstance(value, dict) and key != "corner"}


def test_committed_rcv1_sizes_are_what_the_command_writes(capsys, tmp_path):
    committed = RCV1_SIZES.read_text()
    assert committed.splitlines()[0] == f"# written by cabix size {RCV1_COMMAND}"
    out = tmp_path / "rcv1.toml"
    code = main(["size", *command(RCV1_COMMAND, out)])
    capsys.readouterr()
    assert code == 0
    written, kept = tomllib.loads(out.read_text()), tomllib.loads(committed)
    assert device_sections(written, "rcv1") == device_sections(kept, "rcv1")
    assert set(device_sections(kept, "rcv1")) == {"pair", "load", "tail", "switch", "replica", "ota", "compensation"}
    for name in CORNERS:
        for view in ("kit", "tempco"):
            key = f"voc_{view}"
            assert written["rcv1"]["corner"][name][key] == pytest.approx(kept["rcv1"]["corner"][name][key], abs=1e-6)


@pytest.mark.xfail(strict=True, reason="cabix:miss:rcv2_study_bandwidth")
def test_committed_rcv2_sizes_are_what_the_command_writes(capsys, tmp_path):
    out = tmp_path / "rcv2.toml"
    code = main(["size", *command(RCV2_COMMAND, out)])
    capsys.readouterr()
    assert code == 0
    assert RCV2_SIZES.read_text().splitlines()[0] == f"# written by cabix size {RCV2_COMMAND}"
    written, kept = tomllib.loads(out.read_text()), tomllib.loads(RCV2_SIZES.read_text())
    assert device_sections(written, "rcv2") == device_sections(kept, "rcv2")
    assert kept["rcv2"]["pair"]["fingers"] == 6


def test_study_rcv2_point_misses_the_bandwidth_at_ss_hot_and_writes_nothing(capsys, tmp_path):
    out = tmp_path / "rcv2.toml"
    code = main(["size", *command(RCV2_COMMAND, out)])
    captured = capsys.readouterr()
    assert code == 1 and not out.exists()
    found = re.search(r"no design point: nfet_03v3_nvt pair at ss_hot: bandwidth (\d+) MHz .* 32 mirror and 16 tail "
                      r"fingers\), (\d+) MHz short of 350 MHz", captured.err)
    assert found, captured.err
    assert int(found.group(1)) < 350
    rows = [line for line in captured.out.splitlines() if re.match(r"^\w+ +(kit|tempco) ", line)]
    assert len(rows) == 14 and all(line.endswith("NO bw") for line in rows)
