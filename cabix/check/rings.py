import klayout.db as db

KINDS = ("ptap", "nwell", "deep_nwell")


def closed(region):
    """Each closed ring of a region: the ring as a region and its holes as regions."""
    rings = []
    for polygon in region.merged().each():
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(i)))) for i in range(polygon.holes())]
        if holes:
            rings.append((db.Region(polygon), holes))
    return rings


def within(inner, outer):
    return (inner - outer).is_empty()


def around(rings, target):
    """The rings that hold the whole target in one of their holes, with that hole."""
    return [(ring, hole) for ring, holes in rings for hole in holes if within(target, hole)]


def rings_around(drawing, target):
    """Kinds of closed ring that enclose a target region, found in the geometry alone.

    ptap is a closed ring of p+ tap outside n-well, nwell a closed ring of n+
    tap inside n-well. deep_nwell asks for deep n-well under the target, a
    closed n-well ring over the deep n-well's edge that holds an n+ tap ring,
    and a p+ tap ring inside the n-well ring.
    """
    tap, nwell, dnwell = drawing.region("tap"), drawing.region("nwell"), drawing.region("dnwell")
    ptap = (tap & drawing.region("psdm")) - nwell
    ntap = tap & drawing.region("nsdm") & nwell

    ptap_rings = around(closed(ptap), target)
    ntap_rings = around(closed(ntap), target)
    found = set()
    if ptap_rings:
        found.add("ptap")
    if ntap_rings:
        found.add("nwell")

    # DEEP N-WELL
    for deep in dnwell.each():
        deep = db.Region(deep)
        if not within(target, deep):
            continue
        for well, hole in around(closed(nwell), target):
            if not deep.edges().outside_part(well).is_empty():
                continue
            taps = any(within(ring, well) for ring, _ in ntap_rings)
            inner = any(within(ring, hole) for ring, _ in ptap_rings)
            if taps and inner:
                found.add("deep_nwell")
    return found


def describe(found):
    if "deep_nwell" in found:
        return "deep_nwell"
    return "+".join(sorted(found)) or "none"
