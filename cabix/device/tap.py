from cabix.device.via import licons, mcons
from cabix.pdk.sky130 import nm, rule


def tap(cell, x1, y1, x2, y2):
    """Tap diffusion with licons, li, mcons and met1 over it; implant and well are the caller's."""
    licon = nm(rule("licon_size"))
    long_side = nm(rule("tap_enclose_licon_one"))
    short_side = nm(rule("diff_enclose_licon_one"))
    if y2 - y1 >= x2 - x1:
        ex, ey = short_side, long_side
    else:
        ex, ey = long_side, short_side
    if x2 - x1 < licon + 2 * ex or y2 - y1 < licon + 2 * ey:
        raise ValueError(f"{cell.name}: tap ({x1}, {y1}, {x2}, {y2}) is too small for a licon")
    cell.box("tap", x1, y1, x2, y2)
    licons(cell, x1 + ex, y1 + ey, x2 - ex, y2 - ey)
    return contact_stack(cell, x1, y1, x2, y2, ex, ey)


def contact_stack(cell, x1, y1, x2, y2, ex, ey):
    """li, mcons and met1 over a column or row of licons inside the given tap box."""
    li_over = nm(rule("li_enclose_licon_one"))
    if y2 - y1 >= x2 - x1:
        lx1, lx2 = x1 + ex, x2 - ex
        ly1, ly2 = y1 + ey - li_over, y2 - ey + li_over
    else:
        lx1, lx2 = x1 + ex - li_over, x2 - ex + li_over
        ly1, ly2 = y1 + ey, y2 - ey
    cell.box("li", lx1, ly1, lx2, ly2)
    mcons(cell, lx1, ly1, lx2, ly2)
    m1 = nm(rule("met1_enclose_mcon"))
    m1_one = nm(rule("met1_enclose_mcon_one"))
    if ly2 - ly1 >= lx2 - lx1:
        box = (lx1 - m1, ly1 - m1_one, lx2 + m1, ly2 + m1_one)
    else:
        box = (lx1 - m1_one, ly1 - m1, lx2 + m1_one, ly2 + m1)
    cell.box("met1", *box)
    return box
