import argparse
import sys

from . import schematics, sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="geometrysizer")
    commands = parser.add_subparsers(dest="command", required=True)

    check = commands.add_parser("check-sizes", help="read and check the sizes file")
    check.add_argument("--sizes", default="design/sizes.json")

    write = commands.add_parser("schematics", help="write the schematics of the drawn cells")
    write.add_argument("--sizes", default="design/sizes.json")
    write.add_argument("--out", default="build/cells")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "check-sizes":
            sizes.load(arguments.sizes)
            print(f"{arguments.sizes}: sizes are within the generators' limits")
        else:
            for path in schematics.write(arguments.sizes, arguments.out):
                print(f"wrote {path}")
    except sizes.SizesError as error:
        print(f"geometrysizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
