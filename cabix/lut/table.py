import json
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
            with np.load(self.path, allow_pickle=False) as data:
                self.meta = json.loads(str(data["meta"]))
                self.axes = {"L": data["l"].astype(float), "VSB": data["vsb"].astype(float),
                             "VDS": data["vds"].astype(float), "VGS": data["vgs"].astype(float)}
                self.data = {name.upper(): data[name] for name in QUANTITIES}
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise LutError(f"table file {self.path} is not a cabix table: {error}") from None
        if self.meta.get("version") != VERSION:
            raise LutError(f"table file {self.path} is of version {self.meta.get('version')}, not {VERSION}")
        shape = tuple(len(self.axes[axis]) for axis in ("L", "VSB", "VDS", "VGS"))
        for name, values in self.data.items():
            if values.shape != shape:
                raise LutError(f"table file {self.path}: {name} has shape {values.shape}, not {shape}")
            if not np.all(np.isfinite(values)):
                raise LutError(f"table file {self.path}: {name} holds values that are not finite")
        for axis, values in self.axes.items():
            if len(values) > 1 and not np.all(np.diff(values) > 0):
                raise LutError(f"table file {self.path}: the {axis} axis is not increasing")
        self.dev = self.meta["dev"]
        self.w = float(self.meta["w"])
        self.corner = self.meta["corner"]["name"]
        self._slices = {}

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
            for name, stored in self.data.items():
                values = stored[np.ix_((il, nl), (ib, nb))].astype(float)
                plane[name] = ((1 - tl) * ((1 - tb) * values[0, 0] + tb * values[0, 1])
                               + tl * ((1 - tb) * values[1, 0] + tb * values[1, 1]))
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
        volume = self._volume(L)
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

    def _volume(self, l):
        """Every quantity on the VSB x VDS x VGS grid at one L."""
        key = ("L", float(l))
        if key not in self._slices:
            index, fraction = self._place("L", l)
            index, fraction = int(index), float(fraction)
            upper = min(index + 1, len(self.axes["L"]) - 1)
            self._slices[key] = {name: np.ascontiguousarray(values[index] if fraction == 0 else
                                                            (1 - fraction) * values[index] + fraction * values[upper])
                                 for name, values in self.data.items()}
        return self._slices[key]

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


@lru_cache(maxsize=64)
def _load(path, stamp):
    return Table(path)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LutError(f"table file {path} is missing; make it with cabix lut")
    return _load(path, path.stat().st_mtime_ns)
