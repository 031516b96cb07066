from cabix.primitive import DiffPair, GuardRing, MimArray, Mirror, ResArray

# GALLERY
# Each entry spans part of the primitives' parameters; signoff/primitives.toml lists the same names.
GALLERY = {
    "dp_nlvt_abba_d2_ptap": lambda: GuardRing(
        DiffPair("nfet_01v8_lvt", 2.0, 0.35, 4, "ABBA", dummies=2, taps=False), "ptap"),
    "dp_plvt_ababab_nwell": lambda: GuardRing(
        DiffPair("pfet_01v8_lvt", 2.0, 0.35, 6, "ABABAB", taps=False), "nwell"),
    "dp_n_abab_d1_lmin": lambda: DiffPair("nfet_01v8", 1.0, 0.15, 4, "ABAB", dummies=1),
    "dp_p_aabbbbaa_d1": lambda: DiffPair("pfet_01v8", 1.0, 0.15, 8, "AABBBBAA", dummies=1),
    "dp_nvt_abba_d1_lmin": lambda: GuardRing(
        DiffPair("nfet_03v3_nvt", 5.0, 0.5, 4, "ABBA", dummies=1, taps=False), "ptap"),
    "dp_nvt_ab_lmax": lambda: DiffPair("nfet_03v3_nvt", 2.0, 0.9, 2, "AB"),
    "dp_nlvt_aba_bab_nwell": lambda: GuardRing(
        DiffPair("nfet_01v8_lvt", 1.0, 0.5, 6, "ABABAB", dummies=1, ring="nwell"), "nwell"),
    "dp_plvt_abba_ptap": lambda: GuardRing(
        DiffPair("pfet_01v8_lvt", 1.5, 1.0, 4, "ABBA", dummies=1, ring="ptap"), "ptap"),
    "mir_nlvt_1to1_cc_d1": lambda: Mirror("nfet_01v8_lvt", 1.0, 0.5, (1, 1), "common_centroid", dummies=1),
    "mir_nlvt_1to2_id": lambda: Mirror("nfet_01v8_lvt", 1.0, 0.5, (1, 2), "interdigitated"),
    "mir_nlvt_1to4_cc_d1": lambda: Mirror("nfet_01v8_lvt", 2.0, 1.0, (1, 4), "common_centroid", dummies=1),
    "mir_plvt_1to4_id_nwell": lambda: GuardRing(
        Mirror("pfet_01v8_lvt", 2.0, 0.35, (1, 4), "interdigitated", taps=False), "nwell"),
    "mir_n_1to2_cc_ptap": lambda: GuardRing(
        Mirror("nfet_01v8", 1.0, 0.15, (1, 2), "common_centroid", dummies=1, taps=False), "ptap"),
    "mir_p_1to1_id_d2": lambda: Mirror("pfet_01v8", 0.42, 0.15, (1, 1), "interdigitated", dummies=2),
    "mir_nvt_1to2_cc": lambda: Mirror("nfet_03v3_nvt", 4.0, 0.6, (1, 2), "common_centroid", dummies=1),
    "dp_nlvt_abba_d2_dnw": lambda: GuardRing(
        DiffPair("nfet_01v8_lvt", 2.0, 0.35, 4, "ABBA", dummies=2, taps=False, ring="deep_nwell"), "deep_nwell"),
    "mir_nlvt_1to4_cc_d1_dnw": lambda: GuardRing(
        Mirror("nfet_01v8_lvt", 2.0, 1.0, (1, 4), "common_centroid", dummies=1, taps=False, ring="deep_nwell"),
        "deep_nwell"),
    "dp_nvt_abba_d1_dnw": lambda: GuardRing(
        DiffPair("nfet_03v3_nvt", 4.0, 0.9, 4, "ABBA", dummies=1, taps=False, ring="deep_nwell"), "deep_nwell"),
    "mim_4_1x1_d": lambda: MimArray("cap_mim_m3_1", 4, (1.0, 1.0), dummies=True),
    "mim_4_4x6": lambda: MimArray("cap_mim_m3_1", 4, (4.0, 6.0)),
    "mim_6_3x2_d": lambda: MimArray("cap_mim_m3_1", 6, (3.0, 2.0), dummies=True),
    "mim_16_2p5x2p5": lambda: MimArray("cap_mim_m3_1", 16, (2.5, 2.5)),
    "mim_16_5x5_d": lambda: MimArray("cap_mim_m3_1", 16, (5.0, 5.0), dummies=True),
    "res_xhpo_1p41_s6_d": lambda: ResArray("res_xhigh_po", 1.41, 1.4, 6, dummies=True),
    "res_xhpo_1p41_par4": lambda: ResArray("res_xhigh_po", 1.41, 2.0, 4, dummies=False, connect="parallel"),
    "res_xhpo_1p41_s2_ptap": lambda: GuardRing(
        ResArray("res_xhigh_po", 1.41, 2.0, 2, dummies=False, taps=False), "ptap"),
    "res_xhpo_0p35_s5_d_mid_ptap": lambda: GuardRing(
        ResArray("res_xhigh_po", 0.35, 3.0, 5, dummies=True, points={"MID": 2}, taps=False), "ptap"),
    "res_xhpo_0p35_par3_d": lambda: ResArray("res_xhigh_po", 0.35, 0.51, 3, dummies=True, connect="parallel"),
    "res_xhpo_5p73_s2_d": lambda: ResArray("res_xhigh_po", 5.73, 1.0, 2, dummies=True),

    # The specification's calls exactly as typed
    "spec_diffpair": lambda: DiffPair(dev='pfet_01v8_lvt', w=2.0, l=0.35, nf=8, pattern='ABBAABBA', dummies=2),
    "spec_mirror": lambda: Mirror(ratio=(1,4), pattern='common_centroid'),
    "spec_mimarray": lambda: MimArray('cap_mim_m3_1', units=16),
    "spec_resarray": lambda: ResArray('res_xhigh_po', segments=6, dummies=True),
    "spec_ring_ptap": lambda: GuardRing(kind='ptap'),
    "spec_ring_nwell": lambda: GuardRing(kind='nwell'),
    "spec_ring_deep_nwell": lambda: GuardRing(kind='deep_nwell'),
}

# CHECKED CELLS
# make check holds these to every rule of cabix check: the pairs with dummies in a
# ring, the common-centroid mirrors in a ring and the resistor arrays in a ring.
# test_checked_cells_are_every_cell_of_their_kind keeps the list whole, and a fault
# that redraws one of them keeps it listed by name.
CHECKED = (
    "dp_nlvt_abba_d2_ptap",
    "dp_nvt_abba_d1_lmin",
    "dp_plvt_abba_ptap",
    "mir_n_1to2_cc_ptap",
    "dp_nlvt_abba_d2_dnw",
    "mir_nlvt_1to4_cc_d1_dnw",
    "dp_nvt_abba_d1_dnw",
    "res_xhpo_1p41_s2_ptap",
    "res_xhpo_0p35_s5_d_mid_ptap",
)


def build(name):
    cell = GALLERY[name]()
    cell.rename(name)
    return cell


def write_all(folder, names=None):
    written = []
    for name in names or GALLERY:
        if name not in GALLERY:
            raise KeyError(f"no gallery cell {name}")
        written.append(build(name).write(folder))
    return written
