import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "sky130A"
GRID = 0.005

# LAYERS
# name: (GDS layer, datatype)
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.pin": (71, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvi": (75, 20),
    "lvid": (81, 60),
    "urpm": (79, 20),
    "boundary": (235, 4),
    "marker": (200, 0),
}

# RULES
# Values in um, each with its name in the kit's periphery rules.
@dataclass(frozen=True)
class Rule:
    value: float
    name: str
    text: str


RULES = {
    "nwell_width": Rule(0.84, "nwell.1", "n-well width"),
    "nwell_space": Rule(1.27, "nwell.2a", "n-well spacing"),
    "diff_width": Rule(0.15, "difftap.1", "diffusion and tap width"),
    "gate_width": Rule(0.42, "difftap.2", "transistor width"),
    "diff_space": Rule(0.27, "difftap.3", "diffusion and tap spacing"),
    "nwell_enclose_pdiff": Rule(0.18, "difftap.8", "n-well enclosure of p+ diffusion"),
    "ndiff_space_nwell": Rule(0.34, "difftap.9", "n+ diffusion to n-well spacing"),
    "nwell_enclose_ntap": Rule(0.18, "difftap.10", "n-well enclosure of n+ tap"),
    "ptap_space_nwell": Rule(0.13, "difftap.11", "p+ tap to n-well spacing"),
    "mv_diff_width": Rule(0.29, "difftap.14", "thick-oxide diffusion width"),
    "mv_diff_space": Rule(0.30, "difftap.15a", "thick-oxide diffusion spacing"),
    "mv_ndiff_space_ptap": Rule(0.37, "difftap.15b", "thick-oxide n+ diffusion to p+ tap spacing"),
    "poly_width": Rule(0.15, "poly.1a", "poly width"),
    "poly_space": Rule(0.21, "poly.2", "poly spacing"),
    "poly_space_diff": Rule(0.075, "poly.4", "field poly to diffusion spacing"),
    "diff_extend_gate": Rule(0.25, "poly.7", "diffusion extension beyond gate"),
    "poly_extend_gate": Rule(0.13, "poly.8", "poly extension beyond diffusion"),
    "licon_size": Rule(0.17, "licon.1", "licon width and length"),
    "licon_space": Rule(0.17, "licon.2", "licon spacing"),
    "diff_enclose_licon": Rule(0.04, "licon.5a", "diffusion enclosure of licon"),
    "diff_enclose_licon_one": Rule(0.06, "licon.5c", "diffusion enclosure of licon in one direction"),
    "tap_enclose_licon_one": Rule(0.12, "licon.7", "tap enclosure of licon in one direction"),
    "poly_enclose_licon": Rule(0.05, "licon.8", "poly enclosure of licon"),
    "poly_enclose_licon_one": Rule(0.08, "licon.8a", "poly enclosure of licon in one direction"),
    "licon_space_gate": Rule(0.055, "licon.11", "diffusion licon to gate spacing"),
    "pc_space_pdiff": Rule(0.235, "licon.9", "poly licon to p+ diffusion spacing, with psdm.5a"),
    "pc_space_diff": Rule(0.19, "licon.14", "poly licon to diffusion spacing"),
    "npc_enclose_pc": Rule(0.10, "licon.15", "npc enclosure of poly licon"),
    "npc_space_dc": Rule(0.09, "licon.4", "npc to diffusion licon spacing"),
    "li_width": Rule(0.17, "li.1", "li width"),
    "li_space": Rule(0.17, "li.3", "li spacing"),
    "li_enclose_licon_one": Rule(0.08, "li.5", "li enclosure of licon in one direction"),
    "li_area": Rule(0.0561, "li.6", "li area, um2"),
    "mcon_size": Rule(0.17, "ct.1", "mcon width and length"),
    "mcon_space": Rule(0.19, "ct.2", "mcon spacing"),
    "met1_width": Rule(0.14, "m1.1", "met1 width"),
    "met1_space": Rule(0.14, "m1.2", "met1 spacing"),
    "met1_enclose_mcon": Rule(0.03, "m1.4", "met1 enclosure of mcon"),
    "met1_enclose_mcon_one": Rule(0.06, "m1.5", "met1 enclosure of mcon on two adjacent edges"),
    "met1_area": Rule(0.083, "m1.6", "met1 area, um2"),
    "via_size": Rule(0.15, "via.1a", "via width and length"),
    "via_space": Rule(0.17, "via.2", "via spacing"),
    "met1_enclose_via": Rule(0.055, "via.4a", "met1 enclosure of via"),
    "met1_enclose_via_one": Rule(0.085, "via.5a", "met1 enclosure of via on two adjacent edges"),
    "met2_width": Rule(0.14, "m2.1", "met2 width"),
    "met2_space": Rule(0.14, "m2.2", "met2 spacing"),
    "met2_enclose_via": Rule(0.055, "m2.4", "met2 enclosure of via"),
    "met2_enclose_via_one": Rule(0.085, "m2.5", "met2 enclosure of via on two adjacent edges"),
    "met2_area": Rule(0.0676, "m2.6", "met2 area, um2"),
    "implant_width": Rule(0.38, "nsd.1", "nsdm and psdm width"),
    "implant_space": Rule(0.38, "nsd.2", "nsdm and psdm spacing"),
    "implant_enclose_diff": Rule(0.125, "nsd.5a", "nsdm and psdm enclosure of diffusion"),
    "lvtn_width": Rule(0.38, "lvtn.1a", "lvtn width"),
    "lvtn_space": Rule(0.38, "lvtn.2", "lvtn spacing"),
    "lvtn_enclose_gate": Rule(0.18, "lvtn.4b", "lvtn enclosure of gate"),
    "hvi_width": Rule(0.60, "hvi.1", "hvi width"),
    "hvi_space": Rule(0.70, "hvi.2a", "hvi spacing"),
    "hvi_enclose_diff": Rule(0.185, "hvi", "hvi enclosure of thick-oxide diffusion, as Magic writes it"),
    "hvi_space_nwell": Rule(0.70, "hvi.5", "hvi to low-voltage n-well spacing"),
    "mv_diff_space_nwell": Rule(0.825, "hvi.5", "thick-oxide diffusion to low-voltage n-well spacing, with nsd.5"),
    "lvid_enclose_gate": Rule(0.10, "lvid", "native marker enclosure of gate, as Magic writes it"),
    "mv_gate_length": Rule(0.50, "poly.13", "thick-oxide gate length"),
    "latchup_tap_distance": Rule(15.0, "LU.2", "diffusion to the nearest tap of its well or substrate"),

    # The KLayout deck numbers dnwell.2 and dnwell.3 one lower, and Magic calls nwell.5 nwell.5a.
    "dnwell_width": Rule(3.0, "dnwell.2", "deep n-well width"),
    "dnwell_space": Rule(6.3, "dnwell.3", "deep n-well spacing"),
    "nwell_enclose_dnwell": Rule(0.40, "nwell.5", "n-well enclosure of deep n-well"),
    "dnwell_enclose_nwell_hole": Rule(1.03, "nwell.6", "deep n-well enclosure of an n-well hole"),
    "nwell_space_dnwell": Rule(4.5, "nwell.7", "n-well to deep n-well spacing on separate nets"),
    "via2_size": Rule(0.20, "via2.1a", "via2 width and length"),
    "via2_space": Rule(0.20, "via2.2", "via2 spacing"),
    "met2_enclose_via2": Rule(0.04, "via2.4", "met2 enclosure of via2"),
    "met2_enclose_via2_one": Rule(0.085, "via2.5", "met2 enclosure of via2 on two adjacent edges"),
    "met3_width": Rule(0.30, "m3.1", "met3 width"),
    "met3_space": Rule(0.30, "m3.2", "met3 spacing"),
    "met3_wide_space": Rule(0.40, "m3.3cd", "spacing of met3 wider than 3 um"),
    "met3_enclose_via2": Rule(0.065, "m3.4", "met3 enclosure of via2"),
    "met3_area": Rule(0.24, "m3.6", "met3 area, um2"),
    "via3_size": Rule(0.20, "via3.1", "via3 width and length"),
    "via3_space": Rule(0.20, "via3.2", "via3 spacing"),
    "met3_enclose_via3": Rule(0.06, "via3.4", "met3 enclosure of via3"),
    "met3_enclose_via3_one": Rule(0.09, "via3.5", "met3 enclosure of via3 on two adjacent edges"),
    "met4_width": Rule(0.30, "m4.1", "met4 width"),
    "met4_space": Rule(0.30, "m4.2", "met4 spacing"),
    "met4_enclose_via3": Rule(0.065, "m4.3", "met4 enclosure of via3"),
    "met4_area": Rule(0.24, "m4.4a", "met4 area, um2"),
    "met4_wide_space": Rule(0.40, "m4.5ab", "spacing of met4 wider than 3 um"),
    "capm_width": Rule(1.0, "capm.1", "MIM top plate width"),
    "capm_space": Rule(0.84, "capm.2a", "MIM top plate spacing"),
    "met3_enclose_capm": Rule(0.14, "capm.3", "met3 enclosure of the MIM top plate"),
    "capm_enclose_via3": Rule(0.14, "capm.4", "MIM top plate enclosure of via3"),
    "capm_space_via3": Rule(0.14, "capm.5", "MIM top plate spacing to via3"),
    "capm_space_via2": Rule(0.14, "capm.8", "MIM top plate spacing to via2"),
    "capm_space_met3": Rule(0.50, "capm.11", "MIM top plate spacing to met3 that does not overlap it"),
    "res_width_0p35": Rule(0.35, "rpm.1b", "precision poly resistor width, 0p35"),
    "res_width_0p69": Rule(0.69, "rpm.1c", "precision poly resistor width, 0p69"),
    "res_width_1p41": Rule(1.41, "rpm.1d", "precision poly resistor width, 1p41"),
    "res_width_2p85": Rule(2.85, "rpm.1e", "precision poly resistor width, 2p85"),
    "res_width_5p73": Rule(5.73, "rpm.1f", "precision poly resistor width, 5p73"),
    "res_licons_0p35": Rule(1, "rpm.1g", "licons in one terminal of a 0p35 resistor"),
    "res_licons_0p69": Rule(1, "rpm.1h", "licons in one terminal of a 0p69 resistor"),
    "res_licons_1p41": Rule(2, "rpm.1i", "licons in one terminal of a 1p41 resistor"),
    "res_licons_2p85": Rule(4, "rpm.1j", "licons in one terminal of a 2p85 resistor"),
    "res_licons_5p73": Rule(8, "rpm.1k", "licons in one terminal of a 5p73 resistor"),
    "res_licon_width": Rule(0.19, "licon.1b", "licon width inside a precision resistor"),
    "res_licon_length": Rule(2.0, "licon.1c", "licon length inside a precision resistor"),
    "res_licon_space": Rule(0.51, "licon.2c", "spacing of slotted licons side by side"),
    "urpm_width": Rule(1.27, "urpm.1a", "urpm width, as the kit's KLayout deck names it after rpm.1a"),
    "urpm_enclose_res": Rule(0.20, "rpm.3", "rpm and urpm enclosure of the resistor poly"),
    "psdm_enclose_res": Rule(0.11, "rpm.4", "psdm enclosure of the resistor poly"),
    "npc_enclose_res": Rule(0.095, "rpm.5", "npc enclosure of the resistor poly"),
    "res_space": Rule(0.48, "poly.9", "poly resistor spacing to poly, diffusion and tap"),
}


def rule(key):
    return RULES[key].value


def nm(value):
    """Round a length in um to the manufacturing grid and return it in nm."""
    grid = round(GRID * 1000)
    return int(round(value * 1000 / grid)) * grid


# DEVICES
@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    layers: tuple
    thick: bool
    model_file: str = "continuous/models_fet.spice"

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "n", (), False),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", ("lvtn",), False),
    "pfet_01v8": Device("pfet_01v8", "p", (), False),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", ("lvtn",), False),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "n", ("lvtn", "hvi", "lvid"), True),
}


def device(name):
    if name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise ValueError(f"device {name!r} is not in the sky130 device table ({known})")
    return DEVICES[name]


# RESISTORS
# The drawn widths are the kit's fixed sizes. The shortest body is the lmin of
# the kit's Magic device generator (sky130A.tcl), which the design rules leave open.
@dataclass(frozen=True)
class Resistor:
    name: str
    widths: tuple
    lmin: float

    def width_rule(self, w):
        """Rule key of a drawn width, or None when the kit has no such strip."""
        if isinstance(w, bool) or not isinstance(w, (int, float)):
            return None
        for key in self.widths:
            if abs(rule(key) - w) < 1e-6:
                return key
        return None

    def model(self, w):
        return f"sky130_fd_pr__{self.name}_{w:.2f}".replace(".", "p")

    @property
    def shortest(self):
        """Shortest body in um.

        Magic reads the body 0.08 um in from each licon slot and holds it to the
        narrowest width in both directions, so a body at the generator's own
        lmin of 0.50 um fails Magic's DRC.
        """
        magic = rule(self.widths[0]) + 2 * rule("poly_enclose_licon_one")
        return round(max(self.lmin, magic), 3)


RESISTORS = {
    "res_xhigh_po": Resistor(
        "res_xhigh_po",
        ("res_width_0p35", "res_width_0p69", "res_width_1p41", "res_width_2p85", "res_width_5p73"),
        0.50,
    ),
}


def resistor(name):
    if name not in RESISTORS:
        known = ", ".join(sorted(RESISTORS))
        raise ValueError(f"resistor {name!r} is not in the sky130 resistor table ({known})")
    return RESISTORS[name]


# MODEL BINS
@dataclass(frozen=True)
class Bin:
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, w, l):
        tol = 1e-4
        return (self.lmin - tol <= l <= self.lmax + tol
                and self.wmin - tol <= w <= self.wmax + tol)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; the sky130 model files can't be read")
    return Path(root) / os.environ.get("PDK", KIT)


@lru_cache(maxsize=None)
def _model_text(path):
    if not path.is_file():
        raise RuntimeError(f"model file {path} is missing")
    return path.read_text()


@lru_cache(maxsize=None)
def model_bins(name):
    """Bins of W per finger and L (um) of a device, read from the kit's model file."""
    dev = device(name)
    path = kit_root() / "libs.tech" / "combined" / dev.model_file
    text = _model_text(path)

    body = re.search(rf"^\.subckt\s+{dev.model}\s+d g s b\b.*?^\.ends", text, re.M | re.S)
    if not body:
        raise RuntimeError(f"{dev.model} is not defined in {path}")
    models = set(re.findall(r"^M\S+\s+d\s+g\s+s\s+b\s+(\S+)", body.group(0), re.M))
    if len(models) != 1:
        raise RuntimeError(f"{dev.model}: expected one model name, found {sorted(models)}")
    model = models.pop()

    bins = []
    pattern = rf"^\.model\s+{re.escape(model)}\.\d+\s+[np]mos\b(.*?)(?=^\.model|^\.subckt|\Z)"
    for block in re.finditer(pattern, text, re.M | re.S):
        values = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            found = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", block.group(1))
            if not found:
                raise RuntimeError(f"{model}: a bin has no {key}")
            values[key] = float(found.group(1)) * 1e6
        bins.append(Bin(**values))
    if not bins:
        raise RuntimeError(f"{model}: no model bins found in {path}")
    return tuple(bins)


def check_size(name, w, l):
    """Raise ValueError naming the limit when W per finger or L (um) has no model bin."""
    bins = model_bins(name)
    lmin = min(b.lmin for b in bins)
    lmax = max(b.lmax for b in bins)
    wmin = min(b.wmin for b in bins)
    wmax = max(b.wmax for b in bins)
    if not (w > 0 and l > 0):
        raise ValueError(f"{name}: W = {w} um and L = {l} um must both be positive")
    if any(b.holds(w, l) for b in bins):
        return
    if l < lmin - 1e-4:
        raise ValueError(f"{name}: L = {l:.3f} um is below the shortest model bin, L min {lmin:.3f} um")
    if l > lmax + 1e-4:
        raise ValueError(f"{name}: L = {l:.3f} um is above the longest model bin, L max {lmax:.3f} um")
    if w < wmin - 1e-4:
        raise ValueError(f"{name}: W per finger = {w:.3f} um is below the narrowest model bin, W min {wmin:.3f} um")
    if w > wmax + 1e-4:
        raise ValueError(f"{name}: W per finger = {w:.3f} um is above the widest model bin, W max {wmax:.3f} um")
    raise ValueError(f"{name}: no model bin holds W per finger = {w:.3f} um with L = {l:.3f} um")


# CAPACITORS
# The MIM devices that a primitive can draw, by the kit's short name
CAPACITORS = {
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}


def capacitor(name):
    if name not in CAPACITORS:
        known = ", ".join(sorted(CAPACITORS))
        raise ValueError(f"capacitor {name!r} is not in the sky130 capacitor table; only {known} is built")
    return CAPACITORS[name]


# MODEL DECKS
# The same includes as the sign-off runs, so tables and benches see one model set
PASSIVES = {"typical": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


def model_header(process, res="typical", cap="typical"):
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"process {process!r} is not one of tt, ss, ff, sf, fs")
    for kind, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise ValueError(f"{kind} = {value!r} is not one of typical, high, low")
    combined = kit_root() / "libs.tech" / "combined"
    if not combined.is_dir():
        raise RuntimeError(f"{combined} is missing")
    continuous = combined / "continuous"
    files = [
        continuous / f"parameters_fet_{process}.spice",
        continuous / f"parameters_res_{PASSIVES[res][0]}.spice",
        continuous / f"parameters_cap_{PASSIVES[cap][0]}.spice",
        *(continuous / f"models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        combined / "corners" / f"{process}.spice",
        combined / "corners" / process / "specialized_cells.spice",
        combined / "rescap" / f"res_{PASSIVES[res][1]}__cap_{PASSIVES[cap][1]}.spice",
        combined / "rescap" / f"res_{PASSIVES[res][1]}__cap_{PASSIVES[cap][1]}__lin.spice",
    ]
    lines = [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {path}" for path in files]
    return "\n".join(lines) + "\n"


# The kit's own ngspice start-up file and the sign-off runs both set HSPICE
# compatibility, which also decides the model bin of a size on a bin edge
# (nfet_03v3_nvt at L = 0.6 um takes the longer bin only in this mode).
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def instance(name, x):
    """Path of the BSIM4 device inside the kit's subcircuit instance x, for @...[param] reads."""
    return f"m.{x.lower()}.m{device(name).model}"


# XHIGH_PO TEMPERATURE COEFFICIENTS
# ngspice drops tc1 and tc2 of a resistor whose value is an expression, which is
# how the kit writes the xhigh_po body and heads (design review, finding 13).
@lru_cache(maxsize=None)
def xhigh_po_tempco():
    path = kit_root() / "libs.tech" / "combined" / "continuous" / "models_resistors.spice"
    if not path.is_file():
        raise RuntimeError(f"model file {path} is missing")
    text = path.read_text()
    body = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\b.*?^\.ends", text, re.M | re.S)
    if not body:
        raise RuntimeError(f"sky130_fd_pr__res_xhigh_po is not defined in {path}")
    coefficients = {}
    for part in ("resbody", "reshead"):
        line = re.search(rf"^\.model\s+{part}\s+r\s+(.*)$", body.group(0), re.M)
        if not line:
            raise RuntimeError(f"sky130_fd_pr__res_xhigh_po has no .model {part}")
        values = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line.group(1)))
        coefficients[part] = values
    return coefficients


def xhigh_po_factors(sheet, temp):
    """Body and head factors of the kit's tc1 and tc2 at temp (C), for a body sheet resistance in Ohm/sq."""
    coefficients = xhigh_po_tempco()
    factors = []
    for part in ("resbody", "reshead"):
        values = coefficients[part]
        tc1 = _evaluate(values["tc1"], sheet)
        tc2 = _evaluate(values["tc2"], sheet)
        delta = temp - float(values["tnom"])
        factors.append(1 + tc1 * delta + tc2 * delta * delta)
    return tuple(factors)


def _evaluate(text, sheet):
    expression = text.strip("{}").replace("sw_sky130_fd_pr__res_xhigh_po_rs", repr(float(sheet)))
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", expression):
        raise RuntimeError(f"xhigh_po tempco {text!r} is not a number or a product of the sheet resistance")
    return float(eval(expression, {"__builtins__": {}}))


def xhigh_po_sheet(res="typical"):
    """Body sheet resistance of xhigh_po in Ohm/sq at a passive corner, from the kit's parameter file."""
    path = kit_root() / "libs.tech" / "combined" / "continuous" / f"parameters_res_{PASSIVES[res][0]}.spice"
    if not path.is_file():
        raise RuntimeError(f"parameter file {path} is missing")
    found = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*([0-9.]+)\s*\+\s*corner_factor\s*\*\s*(-?[0-9.]+)\s*\}",
                      path.read_text())
    if not found:
        raise RuntimeError(f"{path} gives no xhigh_po sheet resistance")
    return float(found.group(1)) + float(found.group(2))
