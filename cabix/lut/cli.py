import sys

from cabix import spec
from cabix.lut import sweep
from cabix.pdk import sky130

# Every primitive's finger width unless the call names another: the specification's DiffPair and Mirror draw 2 um
DEFAULT_W = 2.0


def numbers(text, what):
    values = []
    for part in text.split(","):
        try:
            value = float(part)
        except ValueError:
            raise ValueError(f"{what} {part!r} is not a number") from None
        values.append(value)
    return values


def add_arguments(parser):
    parser.add_argument("--dev", required=True, help="kit device, e.g. pfet_01v8_lvt")
    parser.add_argument("--l", required=True, help="gate lengths in um, comma separated")
    parser.add_argument("--w", type=float, default=DEFAULT_W, help="width of one finger in um (default 2.0)")
    parser.add_argument("--vdd", type=float, default=1.8, help="top of the VGS and VDS sweeps in V (default 1.8)")
    parser.add_argument("--vsb", type=float, default=0.6, help="largest source-to-bulk voltage in V (default 0.6)")
    parser.add_argument("--corners", help="corners of the specification, comma separated (default all)")
    parser.add_argument("--out", default="build/lut", help="table folder (default build/lut)")
    parser.add_argument("--jobs", type=int, help="ngspice processes at a time (default one per core)")


def run(args):
    try:
        sky130.device(args.dev)
        ls = numbers(args.l, "--l")
        for l in ls:
            sky130.check_size(args.dev, args.w, l)
        corners = spec.corners(args.corners.split(",") if args.corners else None)
        paths = sweep.build(args.dev, ls, args.w, args.vdd, corners, args.out, args.vsb, args.jobs)
    except (ValueError, RuntimeError) as error:
        print(f"cabix lut: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0
