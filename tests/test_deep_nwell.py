import klayout.db as db
import pytest

from cabix.pdk.sky130 import nm, rule
from cabix.primitive import DiffPair, GuardRing, Mirror
from cabix.primitive.isolation import plan_isolation
from gds_read import region, texts, tracer

TAP = nm(rule("licon_size")) + 2 * nm(rule("diff_enclose_licon_one"))


def nmos_pair(dev="nfet_01v8_lvt", taps=False):
    w, l = (4.0, 0.9) if dev == "nfet_03v3_nvt" else (2.0, 0.35)
    return DiffPair(dev, w, l, 4, "ABBA", dummies=1, taps=taps, ring="deep_nwell")


def rings(polygons):
    return [p for p in polygons.merged().each() if p.holes() == 1]


def hole_of(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def label_nets(gds):
    """Each pin label with the tap it reaches: 'p' for a p+ tap, 'n' for an n+ tap, or '' for none."""
    trace = tracer(gds)
    l2n, top, layer = trace.l2n, trace.top, trace.layer

    tap, psdm, nsdm = layer("tap"), layer("psdm"), layer("nsdm")
    ptap, ntap = tap & psdm, tap & nsdm
    l2n.register(ptap, "ptap")
    l2n.register(ntap, "ntap")
    licon, li, mcon, met1, via, met2 = (layer(n) for n in ("licon", "li", "mcon", "met1", "via", "met2"))
    labels = {}
    for metal, pins in ((met1, "met1.pin"), (met2, "met2.pin")):
        labels[pins] = trace.text(pins, pins)
        l2n.connect(metal, labels[pins])
    for a, b in ((ptap, licon), (ntap, licon), (licon, li), (li, mcon), (mcon, met1), (met1, via), (via, met2)):
        l2n.connect(a, b)
    for conductor in (ptap, ntap, li, met1, met2):
        l2n.connect(conductor)
    l2n.extract_netlist()

    found = {}
    circuit = l2n.netlist().circuit_by_name(top.name)
    for net in circuit.each_net():
        kinds = ""
        for kind, shapes in (("p", ptap), ("n", ntap)):
            if not l2n.shapes_of_net(net, shapes, True).is_empty():
                kinds += kind
        for name in net.name.split(",") if net.name else []:
            found[name] = kinds
    return found


# CALL OF THE SPECIFICATION
def test_specification_call_writes_its_views(tmp_path):
    cell = GuardRing(kind='deep_nwell')
    gds = cell.write(tmp_path)
    assert gds.is_file() and gds.with_suffix(".spice").is_file() and gds.with_suffix(".sym").is_file()
    assert cell.spice().splitlines()[0] == ".subckt guardring_deep_nwell PW NW"


# PORTS
def test_ports_around_an_nmos_cell_and_alone():
    assert [p.name for p in GuardRing(nmos_pair(), "deep_nwell").ports] == ["DA", "DB", "GA", "GB", "S", "B", "NW"]
    mirror = Mirror("nfet_01v8_lvt", 2.0, 1.0, (1, 4), dummies=1, taps=False, ring="deep_nwell")
    assert [p.name for p in GuardRing(mirror, "deep_nwell").ports] == ["IN", "OUT", "S", "B", "NW"]
    assert [p.name for p in GuardRing(kind="deep_nwell").ports] == ["PW", "NW"]


@pytest.mark.parametrize("taps", [False, True])
def test_body_is_the_p_tap_ring_and_nw_the_n_tap_ring(tmp_path, taps):
    gds = GuardRing(nmos_pair(taps=taps), "deep_nwell").write(tmp_path)
    nets = label_nets(gds)
    assert nets["B"] == "p"
    assert nets["NW"] == "n"
    assert all(nets[name] == "" for name in ("DA", "DB", "GA", "GB", "S"))


def test_every_track_runs_out_through_both_rings(tmp_path):
    cell = GuardRing(nmos_pair(), "deep_nwell")
    gds = cell.write(tmp_path)
    outer = region(gds, "nwell").bbox()
    pins = region(gds, "met2.pin")
    assert sorted(texts(gds, "met2.pin")) == ["B", "DA", "DB", "GA", "GB", "S"]
    assert all(p.bbox().right <= outer.left for p in pins.each())
    assert texts(gds, "marker") == ["cabix DiffPair pattern=DABBAD ring=deep_nwell"]


# WELLS
@pytest.mark.parametrize("dev, taps", [
    ("nfet_01v8_lvt", False), ("nfet_01v8", True), ("nfet_03v3_nvt", False), ("nfet_03v3_nvt", True),
])
def test_deep_nwell_covers_every_diffusion_of_the_row(tmp_path, dev, taps):
    gds = GuardRing(nmos_pair(dev, taps), "deep_nwell").write(tmp_path)
    dnwell = region(gds, "dnwell")
    assert len(list(dnwell.merged().each())) == 1
    assert (region(gds, "diff") - dnwell).is_empty()
    assert (region(gds, "tap") - region(gds, "nwell") - dnwell).is_empty()


@pytest.mark.parametrize("dev", ["nfet_01v8_lvt", "nfet_03v3_nvt"])
def test_nwell_ring_is_closed_and_straddles_the_deep_nwell_edge(tmp_path, dev):
    gds = GuardRing(nmos_pair(dev), "deep_nwell").write(tmp_path)
    nwell, dnwell = region(gds, "nwell"), region(gds, "dnwell")
    found = rings(nwell)
    assert len(found) == 1 and len(list(nwell.merged().each())) == 1
    outside = nm(rule("nwell_enclose_dnwell"))
    inside = nm(rule("dnwell_enclose_nwell_hole"))
    edge = dnwell.sized(outside) - dnwell.sized(-inside)
    assert (edge - nwell).is_empty()
    assert (nwell - dnwell.sized(outside)).is_empty()
    assert (hole_of(found[0]).sized(inside) - dnwell).is_empty()


def test_nwell_ring_carries_a_closed_contacted_n_tap_ring(tmp_path):
    gds = GuardRing(nmos_pair(), "deep_nwell").write(tmp_path)
    ntap = region(gds, "tap") & region(gds, "nwell")
    found = rings(ntap)
    assert len(found) == 1
    assert (ntap - region(gds, "nsdm")).is_empty()
    assert not (region(gds, "licon") & ntap).is_empty()
    enclose = nm(rule("nwell_enclose_ntap"))
    assert (ntap.sized(enclose) - region(gds, "nwell")).is_empty()


def test_p_tap_ring_is_closed_inside_the_nwell_hole(tmp_path):
    gds = GuardRing(nmos_pair(), "deep_nwell").write(tmp_path)
    nwell = region(gds, "nwell")
    hole = hole_of(rings(nwell)[0])
    ptap = (region(gds, "tap") & region(gds, "psdm")) - nwell
    found = rings(ptap)
    assert len(found) == 1
    assert (db.Region(found[0]).sized(nm(rule("ptap_space_nwell"))) - hole).is_empty()
    inner = hole_of(found[0])
    assert (region(gds, "diff") - inner).is_empty()


@pytest.mark.parametrize("dev, space", [("nfet_01v8_lvt", "ndiff_space_nwell"), ("nfet_03v3_nvt", "mv_diff_space_nwell")])
def test_row_keeps_its_spacing_to_the_nwell_ring(tmp_path, dev, space):
    gds = GuardRing(nmos_pair(dev), "deep_nwell").write(tmp_path)
    nwell = region(gds, "nwell")
    assert region(gds, "diff").separation_check(nwell, nm(rule(space))).is_empty()
    assert region(gds, "hvi").separation_check(nwell, nm(rule("hvi_space_nwell"))).is_empty()


def test_smallest_ring_keeps_the_deep_nwell_width(tmp_path):
    gds = GuardRing(kind="deep_nwell", opening=(0.63, 0.63)).write(tmp_path)
    dnwell = region(gds, "dnwell").bbox()
    assert min(dnwell.width(), dnwell.height()) >= nm(rule("dnwell_width"))


def test_empty_ring_puts_pw_on_the_p_tap_and_nw_on_the_n_tap(tmp_path):
    gds = GuardRing(kind="deep_nwell").write(tmp_path)
    assert label_nets(gds) == {"PW": "p", "NW": "n"}


# PLAN LIMITS
def test_hole_at_and_just_past_the_nwell_spacing():
    space = nm(rule("nwell_space"))
    gap = nm(rule("ptap_space_nwell"))
    side = space - 2 * gap
    plan = plan_isolation(db.Box(0, 0, side, 4000), TAP)
    assert plan.hole.width() == space
    for box in (db.Box(0, 0, side - 10, 4000), db.Box(0, 0, 4000, side - 10)):
        with pytest.raises(ValueError, match=r"narrower than 1270 nm \(nwell\.2a\)"):
            plan_isolation(box, TAP)


def test_n_tap_at_and_just_past_the_width_that_fits():
    box = db.Box(0, 0, 4000, 4000)
    band = nm(rule("dnwell_enclose_nwell_hole")) + nm(rule("nwell_enclose_dnwell"))
    widest = band - 2 * nm(rule("nwell_enclose_ntap"))
    plan_isolation(box, widest)
    with pytest.raises(ValueError, match=r"does not fit in the n-well ring .*\(difftap\.10\)"):
        plan_isolation(box, widest + 5)


def test_diffusion_and_hvi_push_the_hole_out_each_on_its_own():
    ptap = db.Box(0, 0, 4000, 4000)
    plain = plan_isolation(ptap, TAP).hole
    wide = plan_isolation(ptap, TAP, diffusion=db.Box(-500, 1000, 3000, 2000), thick=True,
                          hvi=db.Box(1000, -900, 2000, 3000)).hole
    assert wide.left == -500 - nm(rule("mv_diff_space_nwell"))
    assert wide.bottom == -900 - nm(rule("hvi_space_nwell"))
    assert (wide.right, wide.top) == (plain.right, plain.top)


@pytest.mark.parametrize("ptap, width, message", [
    (db.Box(), 290, "encloses nothing"),
    (db.Box(0, 0, 0, 4000), 290, "encloses nothing"),
    (db.Box(0, 0, 4000, 4000), 0, "tap width 0 nm must be positive"),
])
def test_plan_refuses_garbled_input(ptap, width, message):
    with pytest.raises(ValueError, match=message):
        plan_isolation(ptap, width)


# OPENINGS
@pytest.mark.parametrize("kind, least", [("ptap", 0.63), ("nwell", 1.82), ("deep_nwell", 0.63)])
def test_opening_at_and_just_past_its_least(kind, least):
    GuardRing(kind=kind, opening=(least, least))
    for opening in ((least - 0.005, 3.0), (3.0, least - 0.005)):
        with pytest.raises(ValueError, match=rf"must be at least {least:g} um each way"):
            GuardRing(kind=kind, opening=opening)


# BAD INPUTS
@pytest.mark.parametrize("call, message", [
    (lambda: GuardRing(DiffPair("pfet_01v8_lvt", 2.0, 0.35, 4, "ABBA"), "deep_nwell"),
     "isolates NMOS devices in their own p-well"),
    (lambda: GuardRing(GuardRing(DiffPair("nfet_01v8", 1.0, 0.15, 2, "AB"), "nwell"), "deep_nwell"),
     "holds n-well, which would join the deep n-well"),
    (lambda: GuardRing(nmos_pair(), "nokit"), "kind 'nokit' is not one of ptap, nwell, deep_nwell"),
    (lambda: GuardRing(kind="nokit"), "kind 'nokit' is not one of ptap, nwell, deep_nwell"),
    (lambda: GuardRing(kind="deep_nwell", opening=(5.0,)), "must be two lengths in um"),
    (lambda: GuardRing(kind="deep_nwell", opening="5x5"), "must be two lengths in um"),
    (lambda: GuardRing(kind="deep_nwell", opening=(5.0, -1.0)), "must be positive in both directions"),
])
def test_bad_inputs_name_the_problem(call, message):
    with pytest.raises(ValueError, match=message):
        call()
