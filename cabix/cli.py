import argparse
import sys

from cabix import gallery


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cabix")
    commands = parser.add_subparsers(dest="command", required=True)

    draw = commands.add_parser("gallery", help="draw the primitive gallery: GDS, SPICE and xschem symbol per cell")
    draw.add_argument("--out", default="build/gallery")
    draw.add_argument("names", nargs="*")

    args = parser.parse_args(argv)
    if args.command == "gallery":
        try:
            for path in gallery.write_all(args.out, args.names or None):
                print(path)
        except (KeyError, ValueError) as error:
            print(f"cabix gallery: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
