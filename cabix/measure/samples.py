import argparse
import csv
import math
import re
import sys
from pathlib import Path

from cabix.measure.common import MeasureError

SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<number>\d+)$")
COLUMNS = ("row", "where", "value")


def read(path):
    """Sample values of each row or figure in a signoff values.csv, in file order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
            raise MeasureError(f"{path} has no {', '.join(COLUMNS)} columns")
        found = {}
        for line, entry in enumerate(reader, start=2):
            if not SAMPLE.match(entry["where"] or ""):
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path} line {line}: {entry['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {line}: {entry['row']} is {value}")
            found.setdefault(entry["row"], []).append(value)
    if not found:
        raise MeasureError(f"{path} holds no mismatch sample")
    return found


def statistics(values):
    """Count, mean, sigma (n - 1), least and greatest of one figure's samples."""
    count = len(values)
    if count < 2:
        raise MeasureError(f"{count} sample gives no sigma")
    mean = sum(values) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1))
    return count, mean, sigma, min(values), max(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cabix.measure.samples",
                                     description="mismatch statistics of a signoff values.csv")
    parser.add_argument("values")
    args = parser.parse_args(argv)
    try:
        found = read(args.values)
        rows = [(name, *statistics(values)) for name, values in found.items()]
    except MeasureError as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':24} {'samples':>7} {'mean':>10} {'sigma':>10} {'least':>10} {'greatest':>10}")
    for name, count, mean, sigma, least, greatest in rows:
        print(f"{name:24} {count:7d} {mean:10.4g} {sigma:10.4g} {least:10.4g} {greatest:10.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
