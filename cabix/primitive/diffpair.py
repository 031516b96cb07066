from cabix.primitive.row import build_row, default_ring


def DiffPair(dev, w, l, nf, pattern, dummies=0, taps=True, ring=None, name=None):
    """Differential pair in one finger row; each letter of the pattern is one finger."""
    if not isinstance(nf, int) or nf < 1:
        raise ValueError(f"DiffPair: nf must be a whole number of fingers per side, not {nf!r}")
    letters = set(pattern)
    if not letters <= {"A", "B"}:
        extra = ", ".join(sorted(letters - {"A", "B"}))
        raise ValueError(f"DiffPair: pattern {pattern!r} holds {extra}; only A and B are allowed")
    if len(pattern) != 2 * nf:
        raise ValueError(f"DiffPair: pattern {pattern!r} has {len(pattern)} fingers, "
                         f"but nf = {nf} per side needs {2 * nf}")
    if pattern.count("A") != pattern.count("B"):
        raise ValueError(f"DiffPair: pattern {pattern!r} has {pattern.count('A')} A and "
                         f"{pattern.count('B')} B fingers; both sides need nf = {nf}")
    ring = ring or default_ring(dev)
    name = name or f"diffpair_{dev}_{pattern.lower()}"
    return build_row(
        name, "DiffPair", dev, w, l, pattern,
        source="S", drains={"A": "DA", "B": "DB"}, gates={"A": "GA", "B": "GB"}, body="B",
        dummies=dummies, taps=taps, ring=ring, ports=["DA", "DB", "GA", "GB", "S", "B"],
    )
