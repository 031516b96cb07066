from math import gcd

from cabix.primitive.row import build_row, default_ring

PATTERNS = ("common_centroid", "interdigitated")


def mirror_pattern(ratio, pattern):
    """Finger letters for an input:output ratio; A is the diode, B the output."""
    if pattern not in PATTERNS:
        raise ValueError(f"Mirror: pattern {pattern!r} is not one of {', '.join(PATTERNS)}")
    if len(ratio) != 2 or not all(isinstance(r, int) for r in ratio):
        raise ValueError(f"Mirror: ratio {ratio!r} must be two whole numbers, input and output")
    a, b = ratio
    if a < 1 or b < 1:
        raise ValueError(f"Mirror: ratio {a}:{b} needs at least one finger on each side")
    common = gcd(a, b)
    a, b = a // common, b // common

    if pattern == "interdigitated":
        letters = []
        for index in range(a + b):
            behind_a = (index + 1) * a / (a + b) - letters.count("A")
            letters.append("A" if behind_a >= 0.5 else "B")
        return "".join(letters)

    # A palindrome holds a common centroid; one with both counts odd needs the ratio doubled.
    if a % 2 and b % 2:
        a, b = 2 * a, 2 * b
    middle = "A" * (a % 2) + "B" * (b % 2)
    half = "A" * (a // 2) + "B" * (b // 2)
    return half + middle + half[::-1]


def Mirror(dev="nfet_01v8_lvt", w=2.0, l=1.0, ratio=(1, 1), pattern="common_centroid", dummies=0, taps=True,
           ring=None, name=None, units=1, diode=True):
    """Current mirror in one finger row; the diode A sets the gate of the output B.

    units repeats the ratio's pattern, each copy mirrored, so ratio (1, 1) with
    units=8 gives 16 fingers a side. With diode=False the input A is a current
    source too: both sides share the gate port G and A's drain is IN.
    """
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"Mirror: units must be a whole number of pattern copies, one or more, not {units!r}")
    unit = mirror_pattern(tuple(ratio), pattern)
    letters = "".join(unit if index % 2 == 0 else unit[::-1] for index in range(units))
    ring = ring or default_ring(dev)
    name = name or f"mirror_{dev}_{ratio[0]}to{ratio[1]}" + (f"_x{units}" if units > 1 else "")
    gate = "IN" if diode else "G"
    ports = ["IN", "OUT", "S", "B"] if diode else ["IN", "OUT", "G", "S", "B"]
    return build_row(
        name, "Mirror", dev, w, l, letters,
        source="S", drains={"A": "IN", "B": "OUT"}, gates={"A": gate, "B": gate}, body="B",
        dummies=dummies, taps=taps, ring=ring, ports=ports, style=pattern,
    )
