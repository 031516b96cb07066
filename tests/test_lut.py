import re
import subprocess
import sys
import time

import numpy as np
import pytest

from cabix import spec
from cabix.cli import main
from cabix.lut import LutError, build, load, raw, table_path
from cabix.lut.sweep import SweepError, device_line
from cabix.pdk import sky130

L = 0.5
W = 2.0


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    root = tmp_path_factory.mktemp("lut")
    corners = spec.corners(["tt", "ff_hot"])
    build("pfet_01v8_lvt", [L, 1.0], W, 1.2, corners, root, 0.4, jobs=2, progress=False)
    build("nfet_01v8_lvt", [L], W, 1.2, corners[:1], root, 0.4, jobs=1, progress=False)
    return root


def op(folder, dev, vgs, vds, vsb, corner, analyses):
    """A direct ngspice run of the same finger at one bias, outside the table code."""
    sign = -1 if sky130.device(dev).polarity == "p" else 1
    inside = sky130.instance(dev, "x1")
    deck = "\n".join([
        "direct",
        sky130.model_header(corner.process, corner.res, corner.cap),
        f".temp {corner.temp:g}",
        f"Vd d 0 {sign * vds}",
        f"Vg g 0 {sign * vgs} ac 1",
        f"Vb b 0 {-sign * vsb}",
        device_line("X1", "d", "g", "0", "b", dev, W, L),
        ".control", "set num_threads=1", *analyses(inside), ".endc", ".end", ""])
    (folder / ".spiceinit").write_text(sky130.SPICEINIT)
    done = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, cwd=folder)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


# FINDING 6: REFUSALS BEFORE NGSPICE
def test_native_lengths_outside_the_bins_fail_at_once(tmp_path, capsys):
    start = time.monotonic()
    assert main(["lut", "--dev", "nfet_03v3_nvt", "--l", "0.35,1.0", "--out", str(tmp_path)]) == 1
    assert time.monotonic() - start < 2
    assert "L = 0.350 um is below the shortest model bin, L min 0.500 um" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_native_length_above_the_bins_fails(tmp_path, capsys):
    assert main(["lut", "--dev", "nfet_03v3_nvt", "--l", "1.0", "--out", str(tmp_path)]) == 1
    assert "above the longest model bin, L max 0.908 um" in capsys.readouterr().err


def test_unknown_device_fails_naming_it(tmp_path, capsys):
    assert main(["lut", "--dev", "nokit", "--l", "0.5", "--out", str(tmp_path)]) == 1
    assert "device 'nokit' is not in the sky130 device table" in capsys.readouterr().err


def test_garbled_length_list_fails(tmp_path, capsys):
    assert main(["lut", "--dev", "pfet_01v8_lvt", "--l", "0.5,x", "--out", str(tmp_path)]) == 1
    assert "--l 'x' is not a number" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert main(["lut", "--dev", "pfet_01v8_lvt", "--l", "0.5", "--corners", "tt,nokit", "--out", str(tmp_path)]) == 1
    assert "corner nokit is not in the specification" in capsys.readouterr().err


# FAILED SWEEPS
def test_a_failed_sweep_leaves_no_table(tmp_path):
    good = spec.corners(["tt"])[0]
    broken = spec.Corner("broken", "tt", 1.8, float("nan"))
    with pytest.raises(SweepError, match="broken"):
        build("pfet_01v8_lvt", [L], W, 1.2, [good, broken], tmp_path, 0.2, jobs=2, progress=False)
    assert not list(tmp_path.rglob("*.npz"))


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "tt.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(LutError, match="is not a cabix table"):
        load(path)


def test_a_table_without_a_quantity_fails(tables, tmp_path):
    with np.load(table_path(tables, "pfet_01v8_lvt", W, "tt")) as data:
        kept = {key: data[key] for key in data.files if key != "gds"}
    np.savez(tmp_path / "tt.npz", **kept)
    with pytest.raises(LutError, match="gds"):
        load(tmp_path / "tt.npz")


def test_a_table_with_a_value_that_is_not_finite_fails_when_read(tables, tmp_path):
    with np.load(table_path(tables, "pfet_01v8_lvt", W, "tt")) as data:
        kept = {key: data[key] for key in data.files}
    kept["gm"] = kept["gm"].copy()
    kept["gm"][0, 1, 5, 7] = np.nan
    np.savez(tmp_path / "tt.npz", **kept)
    with pytest.raises(LutError, match="GM at L = 0.5 um holds values that are not finite"):
        load(tmp_path / "tt.npz").lookup("GM_ID", L=L, VDS=0.3, VSB=0.1, VGS=0.5)


def test_a_compressed_table_fails(tables, tmp_path):
    with np.load(table_path(tables, "pfet_01v8_lvt", W, "tt")) as data:
        kept = {key: data[key] for key in data.files}
    np.savez_compressed(tmp_path / "tt.npz", **kept)
    with pytest.raises(LutError, match="is compressed"):
        load(tmp_path / "tt.npz")


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(LutError, match="is missing"):
        load(tmp_path / "tt.npz")


def test_a_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\tv(a)\tvoltage\n"
                     b"\t1\tv(b)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(raw.RawError, match="ends early"):
        raw.read(path)


# TABLE CONTENT
def test_tables_keep_both_lengths_and_every_axis(tables):
    table = load(table_path(tables, "pfet_01v8_lvt", W, "ff_hot"))
    assert list(table.axes["L"]) == [0.5, 1.0]
    assert table.axes["VGS"][0] == 0 and table.axes["VGS"][-1] == pytest.approx(1.2)
    assert list(table.axes["VSB"]) == pytest.approx([0, 0.1, 0.2, 0.3, 0.4])
    assert table.meta["polarity"] == "p" and table.meta["corner"]["temp"] == 125


def test_a_second_sweep_adds_its_length(tmp_path):
    corner = spec.corners(["tt"])
    build("nfet_01v8_lvt", [0.5], W, 0.6, corner, tmp_path, 0.0, jobs=1, progress=False)
    build("nfet_01v8_lvt", [1.0], W, 0.6, corner, tmp_path, 0.0, jobs=1, progress=False)
    assert list(load(table_path(tmp_path, "nfet_01v8_lvt", W, "tt")).axes["L"]) == [0.5, 1.0]


def test_native_table_reaches_negative_gate_voltage(tmp_path):
    corner = spec.corners(["tt"])
    build("nfet_03v3_nvt", [0.5], 4.0, 0.6, corner, tmp_path, 0.4, jobs=1, progress=False)
    table = load(table_path(tmp_path, "nfet_03v3_nvt", 4.0, "tt"))
    assert table.axes["VGS"][0] == pytest.approx(-0.6)
    assert table.lookup("ID_W", L=0.5, VDS=0.4, VSB=0.3, VGS=-0.1) > 0


# LOOKUP
def test_lookup_outside_the_table_names_the_axis(tables):
    table = load(table_path(tables, "pfet_01v8_lvt", W, "tt"))
    with pytest.raises(LutError, match=r"VDS = 1\.5 V is outside the table .* \(0\.02 to 1\.2 V\)"):
        table.lookup("GM_ID", L=L, VDS=1.5, VGS=0.5)
    with pytest.raises(LutError, match=r"L = 0\.35 um is outside"):
        table.lookup("GM_ID", L=0.35, VDS=0.6, VGS=0.5)
    with pytest.raises(LutError, match=r"VSB = 0\.6 V is outside"):
        table.lookup("GM_ID", L=L, VDS=0.6, VSB=0.6, VGS=0.5)
    with pytest.raises(LutError, match=r"GM_ID = 40 S/A is outside"):
        table.lookup("VGS", L=L, VDS=0.6, GM_ID=40)


def test_lookup_needs_one_input(tables):
    table = load(table_path(tables, "pfet_01v8_lvt", W, "tt"))
    with pytest.raises(LutError, match="give one of VGS, GM_ID or ID_W"):
        table.lookup("GM", L=L, VDS=0.6, VGS=0.5, GM_ID=10)
    with pytest.raises(LutError, match="NOKIT is not a stored quantity"):
        table.lookup("NOKIT", L=L, VDS=0.6, VGS=0.5)


def test_gm_id_and_vgs_lookups_invert_each_other(tables):
    table = load(table_path(tables, "pfet_01v8_lvt", W, "tt"))
    vgs = table.lookup("VGS", L=L, VDS=0.6, GM_ID=np.array([10.0, 15.0]))
    assert table.lookup("GM_ID", L=L, VDS=0.6, VGS=vgs) == pytest.approx([10.0, 15.0], rel=1e-3)
    assert vgs[0] > vgs[1]


def test_ratios_are_quotients_of_stored_quantities(tables):
    table = load(table_path(tables, "pfet_01v8_lvt", W, "tt"))
    point = dict(L=L, VDS=0.5, VSB=0.2, VGS=0.6)
    assert table.lookup("ID_W", **point) == pytest.approx(table.lookup("ID", **point) / W)
    assert table.lookup("GM_GDS", **point) == pytest.approx(table.lookup("GM", **point) / table.lookup("GDS", **point))


# AGAINST A DIRECT NGSPICE RUN
@pytest.mark.parametrize("dev,corner_name,vgs,vds,vsb", [
    ("pfet_01v8_lvt", "tt", 0.55, 0.4, 0.2),
    ("pfet_01v8_lvt", "ff_hot", 0.455, 0.33, 0.35),
    ("nfet_01v8_lvt", "tt", 0.6, 0.5, 0.0),
])
def test_table_matches_a_direct_operating_point(tables, tmp_path, dev, corner_name, vgs, vds, vsb):
    corner = spec.corners([corner_name])[0]
    table = load(table_path(tables, dev, W, corner_name))

    def analyses(inside):
        return ["op", f"let gmid = @{inside}[gm]/abs(@{inside}[id])", f"let gds = @{inside}[gds]",
                "print gmid gds", "ac lin 1 1meg 1meg", "let cgate = -imag(i(vg))/(2*pi*1e6)",
                "let cforward = imag(i(vd))/(2*pi*1e6)", "print cgate cforward",
                "alter vg ac = 0", "alter vd ac = 1", "ac lin 1 1meg 1meg",
                "let cdrain = -imag(i(vd))/(2*pi*1e6)", "let cmiller = imag(i(vg))/(2*pi*1e6)", "print cdrain cmiller"]

    direct = op(tmp_path, dev, vgs, vds, vsb, corner, analyses)
    gm_id, gds, cgate = direct["gmid"], direct["gds"], direct["cgate"]
    point = dict(L=L, VDS=vds, VSB=vsb, VGS=vgs)
    assert table.lookup("GM_ID", **point) == pytest.approx(gm_id, rel=0.01)
    assert table.lookup("GDS", **point) == pytest.approx(gds, rel=0.01)
    # The gate current of an .ac run holds the overlap capacitance that BSIM4's cgg leaves out
    assert table.lookup("CGG", **point) == pytest.approx(abs(cgate), rel=0.01)
    # The drain's own capacitance and the gate-drain capacitance seen from a drain drive
    assert table.lookup("CDD", **point) == pytest.approx(abs(direct["cdrain"]), rel=0.05)
    assert table.lookup("CGD", **point) == pytest.approx(abs(direct["cmiller"]), rel=0.05)
    # and the drain current that a gate drive pushes through the transcapacitance
    assert table.lookup("CDG", **point) == pytest.approx(abs(direct["cforward"]), rel=0.05)


def test_progress_goes_to_stderr(tmp_path):
    done = subprocess.run([sys.executable, "-m", "cabix.cli", "lut", "--dev", "nfet_01v8_lvt", "--l", "0.5,1.0",
                           "--vdd", "0.4", "--vsb", "0", "--corners", "tt", "--jobs", "2", "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "2/2 sweeps of nfet_01v8_lvt done" in done.stderr
    assert done.stdout.strip().endswith("tt.npz")
