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
        print(f"{name}: {gds} {spice}", flush=True)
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


def cell(args):
    cells = bac.open(args.kit).cells()
    if args.cell not in cells:
        raise ValueError(f"unknown cell {args.cell!r}: cells are {', '.join(cells)}")
    return cells[args.cell]


def measured_cell(args, bench):
    """The cell that --cell names, or else the one cell whose rows the bench measures."""
    if args.cell is None:
        from .signoff import Project
        project = Project()
        project.check_bench(bench)
        cells = project.benches()[bench]
        if len(cells) != 1:
            raise ValueError(f"bench {bench} measures {', '.join(sorted(cells)) or 'no cell'}: name one with --cell")
        args.cell = next(iter(cells))
    return cell(args)


def samples(args):
    from .signoff import Project, check_runs
    project = Project()
    check_runs(args.runs)
    project.check_supply(args.vdd)
    sampled = project.sampled_benches()
    if args.bench not in sampled:
        raise ValueError(f"no bench {args.bench!r} with mismatch samples: such benches are {', '.join(sampled)}")
    return measured_cell(args, args.bench).mc(args.runs, args.vdd, args.bench)


def model_swing(args):
    from .model import study
    return study.run_swing(args.frames, args.out)


def model_msa(args):
    from .model import msa
    return msa.run_msa(args.orders, args.frames, args.lowest)


def model_delays(args):
    from .model import delays
    return delays.run_delays(args.values, args.gds, args.frames, args.msa_frames, args.lowest)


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

    lvs = commands.add_parser("lvs", help="signoff's LVS of one cell, into build/signoff/CELL.lvs")
    lvs.add_argument("cell", nargs="?", default="bitwise_dac")
    lvs.set_defaults(run=lambda args: cell(args).lvs())

    pex = commands.add_parser("pex", help="signoff's extraction of one cell, into build/extracted/CELL.spice")
    pex.add_argument("cell", nargs="?", default="bitwise_dac")
    pex.set_defaults(run=lambda args: cell(args).pex())

    bench = commands.add_parser("bench", help="one bench of the configuration at one corner")
    bench.add_argument("name")
    bench.add_argument("--corner", default="tt")
    bench.add_argument("--cell", help="the cell the bench measures, when its rows measure more than one")
    bench.set_defaults(run=lambda args: measured_cell(args, args.name).bench(args.name, args.corner))

    mc = commands.add_parser("mc", help="mismatch samples of a bench at one supply")
    mc.add_argument("--runs", type=int, default=40)
    mc.add_argument("--vdd", type=float, default=1.08)
    mc.add_argument("--bench", default="linearity")
    mc.add_argument("--cell")
    mc.set_defaults(run=samples)

    model = commands.add_parser("model", help="behavioural model of the modulator")
    studies = model.add_subparsers(dest="study", required=True)
    swing = studies.add_parser("swing", help="integrator swings of every ELD case, histograms into build/model/")
    swing.add_argument("--frames", type=int, default=2 ** 16)
    swing.add_argument("--out", default="build/model")
    swing.set_defaults(run=model_swing)
    msa = studies.add_parser("msa", help="MSA of every ELD case at orders 2 to 4, beside the paper's Table I")
    msa.add_argument("--orders", type=int, nargs="+", default=[2, 3, 4])
    msa.add_argument("--frames", type=int, default=2 ** 13)
    msa.add_argument("--lowest", type=float, default=-30.0, help="lowest input level of the sweep in dBFS")
    msa.set_defaults(run=model_msa)
    delays = studies.add_parser("delays", help="SQNR, swings and MSA with the DAC's extracted delays at tt, ss and ff")
    delays.add_argument("--values", default="build/signoff/bitwise_dac/spec/values.csv")
    delays.add_argument("--gds", default="build/gds/bitwise_dac.gds")
    delays.add_argument("--frames", type=int, default=2 ** 14, help="frames of the SQNR and swing run")
    delays.add_argument("--msa-frames", type=int, default=2 ** 13)
    delays.add_argument("--lowest", type=float, default=-20.0, help="lowest input level of the MSA sweep in dBFS")
    delays.set_defaults(run=model_delays)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except ValueError as error:
        print(f"bac {args.command}: {error}", file=sys.stderr)
        return 2
