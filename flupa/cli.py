import argparse
import subprocess
import sys

from .build import BuildError, build_cells, build_library
from .library import UnknownCell
from .rules import KitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flupa", description="NPCPL cells and datapath slices for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    cell = commands.add_parser("cell", help="draw one cell and write its GDS, CDL, LEF and Verilog")
    cell.add_argument("name", help="cell name, such as npx_xor2 or xor2")
    cell.add_argument("--out", default="build", help="output folder (default build)")
    cell.add_argument("--kit", default="ihp-sg13g2")

    library = commands.add_parser("library", help="draw every cell and the abutment array")
    library.add_argument("--out", default="build")
    library.add_argument("--kit", default="ihp-sg13g2")

    check = commands.add_parser("check", help="run signoff on the drawn checks")
    check.add_argument("folder", nargs="?", default="build")
    check.add_argument("--config", default="signoff/npcpl.toml")

    args = parser.parse_args(argv)
    try:
        if args.command == "cell":
            for path in build_cells([args.name], args.out, args.kit):
                print(path)
        elif args.command == "library":
            written = build_library(args.out, args.kit)
            print(f"{len(written)} views written to {args.out}")
        elif args.command == "check":
            return check_command(args)
    except (BuildError, KitError, UnknownCell) as error:
        print(f"flupa: {error}", file=sys.stderr)
        return 2
    return 0


def check_command(args):
    command = ["signoff", "run", args.config, "--only", "drawn", "-D", f"build={args.folder}"]
    try:
        return subprocess.call(command)
    except FileNotFoundError:
        print("flupa: signoff is not installed", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
