import math

import numpy as np


class MeasureError(ValueError):
    pass


class NoCrossing(MeasureError):
    pass


def vector(name, values, kind=float):
    """A one-dimensional finite array of at least one value, or MeasureError naming the vector."""
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=complex if kind is complex else float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a vector of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} holds no points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def scalar(name, value):
    if value is None:
        raise MeasureError(f"{name} is missing")
    if isinstance(value, bool):
        raise MeasureError(f"{name} = {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} = {value!r} is not finite")
    return number


def rising(name, values):
    """A scale that rises strictly from point to point."""
    if values.size > 1 and not np.all(np.diff(values) > 0):
        raise MeasureError(f"{name} does not rise from point to point")
    return values


def same_length(**vectors):
    lengths = {name: len(values) for name, values in vectors.items()}
    if len(set(lengths.values())) > 1:
        listed = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise MeasureError(f"vectors of unequal length: {listed}")
