import numpy as np

from cabix.measure.common import MeasureError, NoCrossing, rising, same_length, scalar, vector

DIRECTIONS = (None, "rise", "fall")


def crossing(x, y, level, direction=None):
    """x where y first crosses level, by linear interpolation; direction is None (either), 'rise' or 'fall'."""
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction {direction!r} is not one of rise, fall or None")
    x = rising("the swept value", vector("the swept value", x))
    y = vector("the curve", y)
    same_length(swept=x, curve=y)
    level = scalar("the level", level)
    if x.size < 2:
        raise MeasureError("a crossing needs a sweep of two points or more")

    below, above = y[:-1], y[1:]
    up = (below < level) & (above >= level)
    down = (below > level) & (above <= level)
    found = {None: up | down, "rise": up, "fall": down}[direction]
    if not found.any():
        word = {None: "crosses", "rise": "rises through", "fall": "falls through"}[direction]
        raise NoCrossing(f"the curve never {word} {level:.6g} between {x[0]:.6g} and {x[-1]:.6g} "
                         f"(it spans {y.min():.6g} to {y.max():.6g})")
    index = int(np.argmax(found))
    share = (level - y[index]) / (y[index + 1] - y[index])
    return float(x[index] + share * (x[index + 1] - x[index]))


def offset(dq, vref, out, supply):
    """DQ - VREF at the pins where OUT first crosses half the supply, from one sweep of DQ."""
    dq = vector("DQ", dq)
    vref = vector("VREF", vref)
    out = vector("OUT", out)
    same_length(DQ=dq, VREF=vref, OUT=out)
    supply = scalar("the supply", supply)
    if supply <= 0:
        raise MeasureError(f"the supply is {supply:g} V; half of it is no switching level")
    at = crossing(dq, out, supply / 2)
    return at - float(np.interp(at, dq, vref))
