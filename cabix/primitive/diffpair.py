from cabix.primitive.row import build_row, default_ring


def DiffPair(dev, w, l, nf, pattern, dummies=0, taps=True, ring=None, name=None):
    """Differential pair in one finger row; each letter of the pattern is one finger, nf counts them all."""
    if not isinstance(nf, int) or nf < 2:
        raise ValueError(f"DiffPair: nf must be a whole number of active fingers, two or more, not {nf!r}")
    letters = set(pattern)
    if not letters <= {"A", "B"}:
        extra = ", ".join(sorted(letters - {"A", "B"}))
        raise ValueError(f"DiffPair: pattern {pattern!r} holds {extra}; only A and B are allowed")
    if len(pattern) != nf:
        raise ValueError(f"DiffPair: pattern {pattern!r} has {len(pattern)} fingers, but nf = {nf}")
    if pattern.count("A") != pattern.count("B"):
        raise ValueError(f"DiffPair: pattern {pattern!r} has {pattern.count('A')} A and "
                         f"{pattern.count('B')} B fingers; both sides need nf / 2")
    ring = ring or default_ring(dev)
    name = name or f"diffpair_{dev}_{pattern.lower()}"
    return build_row(
        name, "DiffPair", dev, w, l, pattern,
        source="S", drains={"A": "DA", "B": "DB"}, gates={"A": "GA", "B": "GB"}, body="B",
        dummies=dummies, taps=taps, ring=ring, ports=["DA", "DB", "GA", "GB", "S", "B"],
    )
