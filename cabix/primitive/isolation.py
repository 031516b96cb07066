from dataclasses import dataclass

import klayout.db as db

from cabix.pdk.sky130 import GRID, RULES, nm, rule


@dataclass(frozen=True)
class Isolation:
    """Boxes of a deep n-well tub, in nm.

    hole is the inner edge of the n-well ring and nwell its outer edge, and
    tap is the outer edge of the n+ tap ring that runs inside the n-well ring.
    """

    hole: db.Box
    dnwell: db.Box
    nwell: db.Box
    tap: db.Box


def plan_isolation(ptap, tap_width, diffusion=None, thick=False, hvi=None):
    """Deep n-well and its n-well ring around a p+ tap ring whose outer edge is ptap.

    diffusion and hvi are the bounding boxes of the enclosed cell's diffusion
    and thick-oxide marker, or None where it has none.
    """
    if ptap.empty() or ptap.width() <= 0 or ptap.height() <= 0:
        raise ValueError(f"deep n-well: the p+ tap ring {ptap} encloses nothing")
    if tap_width <= 0:
        raise ValueError(f"deep n-well: tap width {tap_width} nm must be positive")

    # N-WELL HOLE
    hole = ptap.enlarged(nm(rule("ptap_space_nwell")))
    if diffusion is not None and not diffusion.empty():
        space = nm(rule("mv_diff_space_nwell" if thick else "ndiff_space_nwell"))
        hole = hole + diffusion.enlarged(space)
    if hvi is not None and not hvi.empty():
        hole = hole + hvi.enlarged(nm(rule("hvi_space_nwell")))

    well_space = nm(rule("nwell_space"))
    if min(hole.width(), hole.height()) < well_space:
        raise ValueError(f"deep n-well: the n-well ring's hole {hole.width()} x {hole.height()} nm is narrower "
                         f"than {well_space} nm ({RULES['nwell_space'].name})")

    # DEEP N-WELL
    # A hole of nwell.2a leaves the deep n-well wider than dnwell.2 asks.
    dnwell = hole.enlarged(nm(rule("dnwell_enclose_nwell_hole")))

    # N-WELL RING AND ITS TAP
    nwell = dnwell.enlarged(nm(rule("nwell_enclose_dnwell")))
    band = hole.left - nwell.left
    enclose = nm(rule("nwell_enclose_ntap"))
    inset = max(band - tap_width, 0) // (2 * nm(GRID)) * nm(GRID)
    if inset < enclose or band - inset - tap_width < enclose:
        raise ValueError(f"deep n-well: an n+ tap {tap_width} nm wide does not fit in the n-well ring "
                         f"{band} nm wide with {enclose} nm on each side ({RULES['nwell_enclose_ntap'].name})")
    tap = hole.enlarged(inset + tap_width)
    return Isolation(hole=hole, dnwell=dnwell, nwell=nwell, tap=tap)

