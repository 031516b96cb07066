import pytest

from cabix.pdk import sky130
from cabix.pdk.sky130 import Bin


@pytest.fixture(autouse=True)
def fresh_bins():
    sky130.model_bins.cache_clear()
    yield
    sky130.model_bins.cache_clear()


# TABLES
def test_every_rule_names_a_kit_rule():
    for key, rule in sky130.RULES.items():
        assert rule.value > 0, key
        assert rule.name and rule.text, key


def test_layers_are_unique():
    assert len(set(sky130.LAYERS.values())) == len(sky130.LAYERS)


def test_device_table_holds_the_five_devices():
    assert set(sky130.DEVICES) == {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "nfet_03v3_nvt"}
    assert sky130.device("nfet_03v3_nvt").thick
    assert {"hvi", "lvtn", "lvid"} <= set(sky130.device("nfet_03v3_nvt").layers)


def test_unknown_device_is_named():
    with pytest.raises(ValueError, match="'nokit' is not in the sky130 device table"):
        sky130.device("nokit")
    with pytest.raises(ValueError, match="nokit"):
        sky130.check_size("nokit", 1.0, 0.5)


# MODEL BINS
def test_bins_come_from_the_kit():
    bins = sky130.model_bins("nfet_03v3_nvt")
    assert min(b.lmin for b in bins) == pytest.approx(0.5)
    assert max(b.lmax for b in bins) == pytest.approx(0.908)
    assert min(b.wmin for b in bins) == pytest.approx(0.42)
    assert min(b.lmin for b in sky130.model_bins("pfet_01v8_lvt")) == pytest.approx(0.35)


def test_pfet_lvt_short_gate_names_the_limit():
    with pytest.raises(ValueError, match=r"L = 0\.300 um is below the shortest model bin, L min 0\.350 um"):
        sky130.check_size("pfet_01v8_lvt", 2.0, 0.30)


def test_native_long_gate_names_the_limit():
    with pytest.raises(ValueError, match=r"L = 1\.000 um is above the longest model bin, L max 0\.908 um"):
        sky130.check_size("nfet_03v3_nvt", 40.0, 1.0)


def test_sizes_at_and_just_past_the_bin_edges():
    sky130.check_size("pfet_01v8_lvt", 2.0, 0.35)
    with pytest.raises(ValueError, match="below the shortest"):
        sky130.check_size("pfet_01v8_lvt", 2.0, 0.345)
    sky130.check_size("nfet_03v3_nvt", 2.0, 0.9)
    with pytest.raises(ValueError, match="above the longest"):
        sky130.check_size("nfet_03v3_nvt", 2.0, 0.91)
    sky130.check_size("nfet_01v8", 0.42, 0.15)
    with pytest.raises(ValueError, match=r"W per finger = 0\.410 um is below the narrowest"):
        sky130.check_size("nfet_01v8", 0.41, 0.15)
    with pytest.raises(ValueError, match=r"W per finger = 102\.000 um is above the widest"):
        sky130.check_size("nfet_03v3_nvt", 102.0, 0.5)
    with pytest.raises(ValueError, match="must both be positive"):
        sky130.check_size("nfet_01v8", 1.0, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_limits_are_the_extremes_in_either_order(monkeypatch, order):
    bins = (Bin(0.5, 0.6, 0.42, 5.0), Bin(0.6, 1.2, 1.0, 7.0))[::order]
    monkeypatch.setattr(sky130, "model_bins", lambda name: bins)
    with pytest.raises(ValueError, match=r"L min 0\.500 um"):
        sky130.check_size("nfet_01v8", 1.0, 0.45)
    with pytest.raises(ValueError, match=r"L max 1\.200 um"):
        sky130.check_size("nfet_01v8", 1.0, 1.3)
    with pytest.raises(ValueError, match=r"W max 7\.000 um"):
        sky130.check_size("nfet_01v8", 8.0, 1.0)
    with pytest.raises(ValueError, match="no model bin holds"):
        sky130.check_size("nfet_01v8", 6.0, 0.55)


# BROKEN KIT
def write_kit(tmp_path, text):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    (folder / "models_fet.spice").write_text(text)
    return tmp_path


def test_missing_model_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(RuntimeError, match="is missing"):
        sky130.model_bins("nfet_01v8")


def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        sky130.model_bins("nfet_01v8")


def test_garbled_bin_fails(monkeypatch, tmp_path):
    text = (".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1\n"
            "Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l}\n"
            ".ends\n"
            ".model nshort_model.0 nmos\n+ level = 54 lmin = 1.5e-07 lmax = 1e-06 wmin = 4.2e-07\n")
    monkeypatch.setenv("PDK_ROOT", str(write_kit(tmp_path, text)))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(RuntimeError, match="a bin has no wmax"):
        sky130.model_bins("nfet_01v8")


def test_device_missing_from_model_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(write_kit(tmp_path, "* nothing here\n")))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(RuntimeError, match="is not defined"):
        sky130.model_bins("nfet_01v8")
