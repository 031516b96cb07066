import argparse
import sys

from cabix.lut import cli as lut_cli
from cabix.size import cli as size_cli


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cabix")
    commands = parser.add_subparsers(dest="command", required=True)

    draw = commands.add_parser("gallery", help="draw the primitive gallery: GDS, SPICE and xschem symbol per cell")
    draw.add_argument("--out", default="build/gallery")
    draw.add_argument("--checked", action="store_true", help="only the cells that make check holds to the rules")
    draw.add_argument("names", nargs="*")

    rows = commands.add_parser("check", help="check every marked row of a GDS: centroids, dummies and guard ring")
    rows.add_argument("gds", nargs="+")

    table = commands.add_parser("lut", help="sweep a device at every corner into gm/ID tables under build/lut")
    lut_cli.add_arguments(table)

    size = commands.add_parser("size", help="size a stage from the tables at every corner and write its sizes file")
    size_cli.add_arguments(size)

    args = parser.parse_args(argv)
    # klayout is imported only by the commands that draw or read layout; it takes half a second
    if args.command == "gallery":
        from cabix import gallery
        try:
            names = gallery.CHECKED if args.checked else args.names or None
            for path in gallery.write_all(args.out, names):
                print(path)
        except (KeyError, ValueError) as error:
            print(f"cabix gallery: {error}", file=sys.stderr)
            return 1
    if args.command == "check":
        from cabix import check
        return check.run(args.gds)
    if args.command == "lut":
        return lut_cli.run(args)
    if args.command == "size":
        # the sizes file names the command from the stage on
        return size_cli.run(args, (sys.argv[1:] if argv is None else list(argv))[1:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
