import sys

from cabix.check.layout import CheckError, Drawing
from cabix.check.rows import Row, check_file

__all__ = ["CheckError", "Drawing", "Row", "check_file", "run"]


def run(paths, out=None, err=None):
    """Print one line per marked row; 0 when every row passes, 1 when one fails, 2 on an error."""
    out = out or sys.stdout
    err = err or sys.stderr
    status = 0
    for path in paths:
        try:
            rows = check_file(path)
        except CheckError as error:
            print(f"cabix check: {error}", file=err)
            status = 2
            continue
        for row in rows:
            print(row.line(), file=out)
            if row.error:
                status = 2
            elif row.failures:
                status = max(status, 1)
    return status
