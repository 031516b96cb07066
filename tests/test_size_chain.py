import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cabix import spec
from cabix.cli import main
from cabix.lut import build, load, table_path
from cabix.lut.sweep import device_line
from cabix.pdk import sky130

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks" / "lut_devices"))
import layout as lut_devices  # noqa: E402


def bench_requests():
    """The three sizer calls of the lut bench, as its script writes them."""
    text = (ROOT / "benches" / "lut.sh").read_text()
    calls = re.findall(r'^\$cabix size (\w+) (.*?) --out', text, re.M)
    assert [stage for stage, _ in calls] == ["rcv1", "rcv2", "pass"]
    return calls


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    sizes = {}
    for stage, options in bench_requests():
        options = options.replace('"$SIGNOFF_DIR/rcv1.toml"', str(folder / "rcv1.toml")).split()
        out = folder / f"{stage}.toml"
        assert main(["size", stage, *options, "--out", str(out)]) == 0
        sizes[stage] = tomllib.loads(out.read_text())[stage]
    return folder, sizes


# THE LUT BENCH'S CELL
def test_lut_devices_draws_every_finger_the_bench_checks(chain):
    _, sizes = chain
    drawn = {(dev, w, l) for _, dev, w, l, _ in lut_devices.PAIRS}
    asked = {(sizes["rcv1"]["pair"]["dev"], sizes["rcv1"]["pair"]["w"], sizes["rcv1"]["pair"]["l"]),
             (sizes["rcv2"]["pair"]["dev"], sizes["rcv2"]["pair"]["w"], sizes["rcv2"]["pair"]["l"]),
             (sizes["rcv2"]["mirror"]["dev"], sizes["rcv2"]["mirror"]["w"], sizes["rcv2"]["mirror"]["l"]),
             (sizes["pass"]["device"], sizes["pass"]["w"], sizes["pass"]["l"])}
    assert asked <= drawn


def test_rcv2_takes_the_input_common_mode_of_rcv1(chain):
    _, sizes = chain
    for name, entry in sizes["rcv2"]["corner"].items():
        assert entry["vic"] == pytest.approx(sizes["rcv1"]["corner"][name]["voc_kit"])


# FINDING 3: RCV-1 LOADED BY THE SIZED RCV-2
@pytest.mark.xfail(strict=True, reason="cabix:miss:rcv1_bandwidth_with_rcv2")
def test_rcv1_bandwidth_with_the_sized_rcv2_is_350_mhz_at_the_hot_corners(chain, capsys):
    folder, sizes = chain
    options = dict(bench_requests())["rcv1"].split()
    assert main(["size", "rcv1", *options, "--rcv2", str(folder / "rcv2.toml"), "--out", str(folder / "loaded.toml"),
                 "--corners", "ss_hot,ff_hot", "--check"]) == 0
    out = capsys.readouterr().out
    simulated = dict(re.findall(r"^(ss_hot|ff_hot)\s+f-3dB Hz\s+\S+\s+(\S+)", out, re.M))
    assert set(simulated) == {"ss_hot", "ff_hot"}
    assert all(float(value) >= 350e6 for value in simulated.values()), simulated


# SIMULATOR MODE
def test_native_bin_edge_follows_the_sign_off_mode(tmp_path):
    corner = spec.corners(["tt"])[0]
    build("nfet_03v3_nvt", [0.6], 4.0, 0.6, [corner], tmp_path, 0.3, jobs=1, progress=False)
    table = load(table_path(tmp_path, "nfet_03v3_nvt", 4.0, "tt"))
    predicted = float(table.lookup("ID", L=0.6, VDS=0.4, VSB=0.3, VGS=0.0))
    currents = {}
    for mode, init in (("hsa", sky130.SPICEINIT), ("plain", "set num_threads=1\n")):
        folder = tmp_path / mode
        folder.mkdir()
        (folder / ".spiceinit").write_text(init)
        deck = "\n".join(["edge", sky130.model_header("tt"), ".temp 27", "Vd d 0 0.7", "Vg g 0 0.3", "Vs s 0 0.3",
                          device_line("X1", "d", "g", "s", "0", "nfet_03v3_nvt", 4.0, 0.6),
                          ".control", "op", "let current = -i(vd)", "print current", ".endc", ".end", ""])
        done = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, cwd=folder,
                              env={"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(folder)})
        found = re.search(r"^current = (\S+)", done.stdout, re.M)
        assert found, done.stdout + done.stderr
        currents[mode] = abs(float(found.group(1)))
    assert predicted == pytest.approx(currents["hsa"], rel=0.01)
    # L = 0.6 um ends one bin and starts the next; the two modes pick different ones
    assert abs(currents["plain"] / currents["hsa"] - 1) > 0.1
