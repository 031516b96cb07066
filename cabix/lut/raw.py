from pathlib import Path

import numpy as np


class RawError(RuntimeError):
    pass


def read(path):
    """Plots of an ngspice binary raw file, in order, each a dict of vectors by name (complex for .ac)."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file {path} is missing")
    data = path.read_bytes()
    plots = []
    at = 0
    while at < len(data):
        marker = data.find(b"Binary:\n", at)
        if marker < 0:
            raise RawError(f"{path}: header without a Binary: section at byte {at}")
        header = data[at:marker].decode("latin-1")
        names, points, flags = _header(header, path)
        # A complex plot stores every vector, its scale too, as real and imaginary doubles
        kind = "<c16" if "complex" in flags else "<f8"
        start = marker + len(b"Binary:\n")
        size = np.dtype(kind).itemsize * len(names) * points
        if start + size > len(data):
            raise RawError(f"{path}: plot holds {points} points but the file ends early")
        values = np.frombuffer(data, dtype=kind, count=len(names) * points, offset=start)
        values = values.reshape(points, len(names))
        plots.append({name: values[:, index].copy() for index, name in enumerate(names)})
        at = start + size
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def _header(text, path):
    fields = {}
    lines = text.splitlines()
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            for entry in lines[number + 1:]:
                parts = entry.split()
                if len(parts) < 3:
                    raise RawError(f"{path}: variable line {entry!r} can't be read")
                names.append(parts[1])
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no variable or point count") from None
    if count != len(names):
        raise RawError(f"{path}: header names {len(names)} variables, not {count}")
    return names, points, fields.get("Flags", "")
