import json
import struct
import zipfile
from functools import lru_cache
from pathlib import Path

import numpy as np

from cabix.lut.sweep import QUANTITIES, VERSION

UNITS = {"L": "um", "VSB": "V", "VDS": "V", "VGS": "V", "GM_ID": "S/A", "ID_W": "A/um"}
INPUTS = ("VGS", "GM_ID", "ID_W")


class LutError(ValueError):
    pass


class Table:
    """Per-finger values of one device, width and corner, on axes L x VSB x VDS x VGS."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise LutError(f"table file {self.path} is missing; make it with cabix lut")
        try:
            arrays = _map(self.path)
            self.meta = json.loads(str(arrays["meta"][()]))
            self.axes = {"L": np.array(arrays["l"], float), "VSB": np.array(arrays["vsb"], float),
                         "VDS": np.array(arrays["vds"], float), "VGS": np.array(arrays["vgs"], float)}
            self.data = {name.upper(): arrays[name] for name in QUANTITIES}
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, struct.error) as error:
            raise LutError(f"table file {self.path} is not a cabix table: {error}") from None
        if self.meta.get("version") != VERSION:
            raise LutError(f"table file {self.path} is of version {self.meta.get('version')}, not {VERSION}")
        shape = tuple(len(self.axes[axis]) for axis in ("L", "VSB", "VDS", "VGS"))
        for name, values in self.data.items():
            if values.shape != shape:
                raise LutError(f"table file {self.path}: {name} has shape {values.shape}, not {shape}")
        for axis, values in self.axes.items():
            if len(values) > 1 and not np.all(np.diff(values) > 0):
                raise LutError(f"table file {self.path}: the {axis} axis is not increasing")
        self.dev = self.meta["dev"]
        self.w = float(self.meta["w"])
        self.corner = self.meta["corner"]["name"]
        self._slices = {}
        self._slabs = {}

    def slab(self, name, index):
        """One quantity at one L of the table, read from the file and checked once."""
        key = (name, int(index))
        if key not in self._slabs:
            values = np.array(self.data[name][int(index)], dtype=float)
            if not np.all(np.isfinite(values)):
                raise LutError(f"table file {self.path}: {name} at L = {self.axes['L'][int(index)]:g} um "
                               "holds values that are not finite")
            self._slabs[key] = values
        return self._slabs[key]

    def __repr__(self):
        return f"Table({self.dev}, w={self.w:g}, {self.corner})"

    # AXES
    def _place(self, axis, value):
        values = self.axes[axis]
        value = np.asarray(value, dtype=float)
        low, high = values[0], values[-1]
        if np.any(~np.isfinite(value)) or np.any(value < low - 1e-9) or np.any(value > high + 1e-9):
            bad = value[(value < low - 1e-9) | (value > high + 1e-9) | ~np.isfinite(value)].ravel()[0]
            raise LutError(f"{axis} = {bad:.4g} {UNITS[axis]} is outside the table of {self.dev} at {self.corner} "
                           f"({low:.4g} to {high:.4g} {UNITS[axis]})")
        if len(values) == 1:
            return np.zeros(value.shape, int), np.zeros(value.shape)
        clipped = np.clip(value, low, high)
        index = np.clip(np.searchsorted(values, clipped, side="right") - 1, 0, len(values) - 2)
        fraction = (clipped - values[index]) / (values[index + 1] - values[index])
        return index, fraction

    def _slice(self, l, vsb):
        """Every quantity on the VDS x VGS plane at one L and VSB."""
        key = (float(l), float(vsb))
        if key not in self._slices:
            (il, tl), (ib, tb) = self._place("L", l), self._place("VSB", vsb)
            il, tl, ib, tb = int(il), float(tl), int(ib), float(tb)
            nl, nb = min(il + 1, len(self.axes["L"]) - 1), min(ib + 1, len(self.axes["VSB"]) - 1)
            plane = {}
            for name in self.data:
                low, high = self.slab(name, il), self.slab(name, nl)
                plane[name] = ((1 - tl) * ((1 - tb) * low[ib] + tb * low[nb])
                               + tl * ((1 - tb) * high[ib] + tb * high[nb]))
            self._slices[key] = plane
        return self._slices[key]

    def _rows(self, plane, vds):
        index, fraction = self._place("VDS", vds)
        upper = np.minimum(index + 1, len(self.axes["VDS"]) - 1)
        return {name: (1 - fraction)[..., None] * values[index] + fraction[..., None] * values[upper]
                for name, values in plane.items()}

    # LOOKUP
    def lookup(self, out, L, VDS, VSB=0.0, VGS=None, GM_ID=None, ID_W=None):
        """A stored quantity or a ratio of two (GM_ID, ID_W, CGG_W, GM_GDS, ...) at L, VDS, VSB and one of VGS, GM_ID or ID_W."""
        given = {"VGS": VGS, "GM_ID": GM_ID, "ID_W": ID_W}
        named = [key for key, value in given.items() if value is not None]
        if len(named) != 1:
            raise LutError(f"give one of VGS, GM_ID or ID_W, not {', '.join(named) or 'none'}")
        key = named[0]
        plane = self._slice(L, VSB)
        vds, value = np.broadcast_arrays(np.asarray(VDS, dtype=float), np.asarray(given[key], dtype=float))
        rows = self._rows(plane, vds)
        vgs = value if key == "VGS" else self._solve(rows, key, value, L, VSB, vds)
        return self._evaluate(out.upper(), rows, vgs)

    def values(self, L, VDS, VSB, VGS, names=None):
        """Stored quantities (all, or those named) at L and arrays of VDS, VSB and VGS, interpolated as lookup does."""
        vds, vsb, vgs = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (VDS, VSB, VGS)))
        volume = self._volume(L, names or list(self.data))
        shape = tuple(len(self.axes[axis]) for axis in ("VSB", "VDS", "VGS"))
        terms = [(0, 1.0)]
        for axis, value, stride in (("VSB", vsb, shape[1] * shape[2]), ("VDS", vds, shape[2]), ("VGS", vgs, 1)):
            index, fraction = self._place(axis, value)
            steps = [(index, 1 - fraction)]
            if np.any(fraction):
                steps.append((np.minimum(index + 1, len(self.axes[axis]) - 1), fraction))
            terms = [(flat + stride * step, weight * share) for flat, weight in terms for step, share in steps]
        return {name: sum(weight * volume[name].take(flat) for flat, weight in terms)
                for name in (names or volume)}

    def _volume(self, l, names):
        """Quantities on the VSB x VDS x VGS grid at one L."""
        index, fraction = self._place("L", l)
        index, fraction = int(index), float(fraction)
        upper = min(index + 1, len(self.axes["L"]) - 1)
        volume = {}
        for name in names:
            key = ("L", float(l), name)
            if key not in self._slices:
                if name not in self.data:
                    raise LutError(f"{name} is not a stored quantity ({', '.join(sorted(self.data))})")
                self._slices[key] = (self.slab(name, index) if fraction == 0 else
                                     (1 - fraction) * self.slab(name, index) + fraction * self.slab(name, upper))
            volume[name] = self._slices[key]
        return volume

    def _solve(self, rows, key, target, l, vsb, vds):
        """VGS at which GM_ID or ID_W takes the asked value, on its monotonic branch."""
        curve = self._ratio(key, rows)
        axis = self.axes["VGS"]
        result = np.empty(target.shape)
        for position in np.ndindex(target.shape):
            values = curve[position]
            if key == "GM_ID":
                start = int(np.nanargmax(values))
                branch_x, branch_y = axis[start:][::-1], values[start:][::-1]
            else:
                branch_x, branch_y = axis, values
            if np.any(np.diff(branch_y) <= 0):
                keep = np.concatenate([[True], np.diff(np.maximum.accumulate(branch_y)) > 0])
                branch_x, branch_y = branch_x[keep], branch_y[keep]
            low, high = branch_y[0], branch_y[-1]
            want = target[position]
            if not (np.isfinite(want) and low - 1e-12 <= want <= high + 1e-12):
                raise LutError(f"{key} = {want:.4g} {UNITS[key]} is outside the table of {self.dev} at {self.corner} "
                               f"for L = {l:g} um, VDS = {vds[position]:.3f} V, VSB = {vsb:.3f} V "
                               f"({low:.4g} to {high:.4g} {UNITS[key]})")
            result[position] = np.interp(want, branch_y, branch_x)
        return result

    def _ratio(self, name, rows):
        head, _, tail = name.partition("_")
        top = self._quantity(head, rows)
        if not tail:
            return top
        bottom = self._quantity(tail, rows)
        with np.errstate(divide="ignore", invalid="ignore"):
            return top / bottom

    def _quantity(self, name, rows):
        if name == "W":
            return np.full(next(iter(rows.values())).shape, self.w)
        if name not in rows:
            known = ", ".join(sorted(rows)) + ", W"
            raise LutError(f"{name} is not a stored quantity ({known})")
        return rows[name]

    def _evaluate(self, out, rows, vgs):
        if out == "VGS":
            return vgs
        index, fraction = self._place("VGS", vgs)
        upper = np.minimum(index + 1, len(self.axes["VGS"]) - 1)
        picked = {}
        for name, values in rows.items():
            low = np.take_along_axis(values, index[..., None], axis=-1)[..., 0]
            high = np.take_along_axis(values, upper[..., None], axis=-1)[..., 0]
            picked[name] = (1 - fraction) * low + fraction * high
        picked["VGS"] = vgs
        return self._ratio(out, picked)


def _map(path):
    """The arrays of an uncompressed .npz, mapped from the file rather than read whole.

    A sizer reads one L of fourteen or more tables, so reading every array of
    every table would take most of its run time.
    """
    arrays = {}
    with zipfile.ZipFile(path) as archive, open(path, "rb") as handle:
        for info in archive.infolist():
            if info.compress_type != zipfile.ZIP_STORED:
                raise ValueError(f"{info.filename} is compressed")
            handle.seek(info.header_offset)
            header = handle.read(30)
            if header[:4] != b"PK\x03\x04":
                raise ValueError(f"{info.filename} has no local header")
            name_length, extra_length = struct.unpack("<HH", header[26:30])
            handle.seek(info.header_offset + 30 + name_length + extra_length)
            version = np.lib.format.read_magic(handle)
            if version == (1, 0):
                shape, fortran, dtype = np.lib.format.read_array_header_1_0(handle)
            else:
                shape, fortran, dtype = np.lib.format.read_array_header_2_0(handle)
            if dtype.hasobject:
                raise ValueError(f"{info.filename} holds objects")
            offset = handle.tell()
            size = int(np.prod(shape)) * dtype.itemsize
            if offset + size > info.header_offset + 30 + name_length + extra_length + info.file_size:
                raise ValueError(f"{info.filename} is shorter than its header says")
            name = info.filename.removesuffix(".npy")
            if size == 0 or not shape:
                handle.seek(offset)
                arrays[name] = np.frombuffer(handle.read(size), dtype=dtype).reshape(shape)
            else:
                arrays[name] = np.memmap(path, dtype=dtype, mode="r", offset=offset, shape=shape,
                                         order="F" if fortran else "C")
    return arrays


@lru_cache(maxsize=64)
def _load(path, stamp):
    return Table(path)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LutError(f"table file {path} is missing; make it with cabix lut")
    return _load(path, path.stat().st_mtime_ns)
