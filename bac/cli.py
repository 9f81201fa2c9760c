import argparse
import sys

import bac


def build(args):
    lib = bac.open(args.kit)
    cells = lib.cells()
    unknown = [name for name in args.cells if name not in cells]
    if unknown:
        print(f"bac gds: unknown cell {', '.join(unknown)}: cells are {', '.join(cells)}", file=sys.stderr)
        return 2
    for name in args.cells or cells:
        gds, spice = cells[name].gds(args.out)
        print(f"{name}: {gds} {spice}")
    return 0


def check_rules(args):
    from . import rules
    failed = 0
    for path in args.gds:
        failures = rules.check(path)
        for line in failures:
            print(f"{path}: {line}")
        if not failures:
            print(f"{path}: clean")
        failed += bool(failures)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bac", description="layout generators for IHP SG13G2")
    parser.add_argument("--kit", default="sg13g2")
    commands = parser.add_subparsers(dest="command", required=True)
    gds = commands.add_parser("gds", help="write the layouts and netlists of the cells")
    gds.add_argument("cells", nargs="*", help="cells to build, all when none is named")
    gds.add_argument("--out", default="build", help="folder that receives gds/ and netlists/")
    gds.set_defaults(run=build)
    check = commands.add_parser("rules", help="check the guard ring and the n-well taps of GDS files")
    check.add_argument("gds", nargs="+")
    check.set_defaults(run=check_rules)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except ValueError as error:
        print(f"bac: {error}", file=sys.stderr)
        return 2
