import argparse
import signal
import subprocess
import sys
import time
from pathlib import Path

from . import ROOT, netlist, series, usage
from .build import BuildError, build_cells, build_library
from .char import CharError, corners, run
from .char.cell import FULL_SEARCH, SEARCHES
from .draw import LayoutError
from .library import CELLS, UnknownCell
from .netlist import NetlistError
from .rules import KitError
from .study import StudyError
from .study import run as study_run
from .views import ViewError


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

    char = commands.add_parser("char", help="characterise cells on their extracted netlists and write Liberty")
    char.add_argument("name", nargs="?", help="one cell (default: every cell of the library)")
    char.add_argument("--corner", default=None, help="corners, such as typ,slow (default: every corner)")
    char.add_argument("--build", default="build", help="folder with extracted/ and lef/ (default build)")
    char.add_argument("--jobs", type=int, default=None, help="workers (default: one per core)")
    char.add_argument("--config", default=None, help="configuration that lists the corners")
    char.add_argument("--search", choices=SEARCHES, default=None,
                      help="side-state search: every edge, or each arc's slowest side state from DC first "
                           f"(default: full up to {FULL_SEARCH} edges a cell)")

    for command, lines in (("nm", "noise margins"), ("vm", "switching points and equation (1)")):
        study = commands.add_parser(command, help=f"{lines} of the restoring inverters, on extracted netlists")
        study.add_argument("names", nargs="*", metavar="CELL", help="cells (default: every cell of the library)")
        study.add_argument("--corner", default=None, help="corners, such as typ,slow (default: every corner)")
        study.add_argument("--build", default="build", help="folder with extracted/ (default build)")
        study.add_argument("--jobs", type=int, default=None, help="workers (default: one per core)")
        study.add_argument("--signoff", action="store_true", help="run as a signoff bench, on the corner and netlist that signoff gives")
        study.add_argument("--carry", action="store_true",
                           help="drive the carry input from the carry output of a second copy of the cell (npx_cmp42)")

    latch = commands.add_parser("latch", help="start every select pair high in every input state and read what holds")
    latch.add_argument("names", nargs="*", metavar="CELL", help="cells (default: every cell with a select pair)")
    latch.add_argument("--corner", default=None, help="corners, such as typ,slow (default: every corner)")
    latch.add_argument("--build", default="build", help="folder with extracted/ (default build)")
    latch.add_argument("--signoff", action="store_true", help="run as a signoff bench, on the corner and netlist that signoff gives")

    power = commands.add_parser("power", help="energy of random input edges at the transistor level against a power "
                                              "analysis on the Liberty file")
    power.add_argument("name", metavar="CELL", help="a cell of two or more outputs, such as npx_fa_ll")
    power.add_argument("--corner", default=None, help="corners, such as typ,slow (default: every corner)")
    power.add_argument("--build", default="build", help="folder with extracted/ (default build)")
    power.add_argument("--signoff", action="store_true", help="run as a signoff bench, on the corner and netlist that signoff gives")

    grid = commands.add_parser("grid", help="re-simulate the delay and transition tables at the corners and middle of the "
                                            "grid over every edge of each arc")
    grid.add_argument("name", metavar="CELL", help="a cell, such as npx_fa_ll")
    grid.add_argument("--corner", default=None, help="corners, such as typ,slow (default: every corner)")
    grid.add_argument("--build", default="build", help="folder with extracted/ (default build)")
    grid.add_argument("--jobs", type=int, default=None, help="workers (default: one per core)")
    grid.add_argument("--signoff", action="store_true", help="run as a signoff bench, on the corner and netlist that signoff gives")

    size = commands.add_parser("size", help="sweep the widths of npx_xor2 on extracted layouts and choose the library's sizing")
    size.add_argument("--form", choices=("module", "one-stage", "two-stage"), default="module",
                      help="module: npx_xor2 for the library's sizing (default); one-stage: the full adder's sum stage; "
                           "two-stage: the inverters of npx_fa_ll's sum and carry stages")
    size.add_argument("--corner", default="typ,slow", help="corners (default typ,slow, which the choice needs)")
    size.add_argument("--build", default="build", help="folder for the points' drawings and runs (default build)")
    size.add_argument("--jobs", type=int, default=None, help="workers (default: one per core)")
    size.add_argument("--table", default=None,
                      help="where the sweep's table goes (default doc/study/sizing.csv, or doc/study/forms.csv)")
    size.add_argument("--check", action="store_true", help="one-stage: run signoff's drc and lvs on every point first")

    forms = commands.add_parser("forms", help="measure both full adder forms at their best sizing and choose one")
    forms.add_argument("--build", default="build", help="folder with extracted/ and lef/ of npx_fa_ll (default build)")
    forms.add_argument("--table", default=str(forms_table()), help="the one-stage sweep's table (default doc/study/forms.csv)")

    cost = commands.add_parser("cost", help="accuracy against time of the characteriser's or the benches' settings")
    cost.add_argument("part", choices=("char", "bench"),
                      help="char: the characteriser on npx_fa_ll and npx_cmp42; bench: the pass-node bench on every cell")
    cost.add_argument("--variants", default=None, help="variants to run, such as reference,trap (default: every one)")
    cost.add_argument("--corner", default="typ,slow", help="corners (default typ,slow)")
    cost.add_argument("--build", default="build", help="folder with extracted/ and lef/; runs go to cost/ in it (default build)")
    cost.add_argument("--jobs", type=int, default=None, help="workers (default: one per core)")
    cost.add_argument("--table", default=None, help="where the table goes (default doc/study/PART_cost.csv)")

    count = commands.add_parser("series", help="series pass devices before each restoring inverter, on the schematics")
    count.add_argument("names", nargs="*", metavar="CELL", help="cells or schematic files (default: every schematic in cells/)")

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
        elif args.command == "char":
            return char_command(args)
        elif args.command in ("nm", "vm"):
            return study_command(args)
        elif args.command == "size":
            if args.form == "one-stage":
                return forms_size_command(args)
            if args.form == "two-stage":
                return two_stage_command(args)
            return size_command(args)
        elif args.command == "forms":
            return forms_command(args)
        elif args.command == "cost":
            return cost_command(args)
        elif args.command == "series":
            return series_command(args)
        elif args.command == "latch":
            return latch_command(args)
        elif args.command == "power":
            return power_command(args)
        elif args.command == "grid":
            return grid_command(args)
    except (BuildError, KitError, LayoutError, ViewError, UnknownCell, CharError, NetlistError, StudyError,
            usage.UsageError) as error:
        print(f"flupa: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        # the workers still wind up as the interpreter exits, and a second Ctrl-C there would print a traceback
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        print("flupa: interrupted", file=sys.stderr)
        return 130
    return 0


def char_command(args):
    table = corners.load(args.config) if args.config else corners.load()
    chosen = corners.select(args.corner, table) if args.corner is not None else list(table.values())
    names = [args.name] if args.name else list(CELLS)
    if args.jobs is not None and args.jobs < 1:
        raise CharError("--jobs must be at least 1")
    grid = {"search": args.search} if args.search else None
    results, written, lacking, wall = run.timed(names, chosen, args.build, args.jobs, grid)
    for line in run.report(results, written, lacking, wall):
        print(line)
    return 0


def study_command(args):
    lines = study_run.noise_lines if args.command == "nm" else study_run.switching_lines
    if args.signoff:
        if len(args.names) != 1 or args.corner or args.jobs:
            raise StudyError("--signoff takes one cell, and its corner from signoff")
        if args.command == "nm":
            lines = study_run.bench_lines
        _, _, folder = study_run.signoff_setting()
        results = study_run.bench(args.names[0], carry=args.carry)
        for result in results:
            for line in lines(result):
                print(line)
        usage.record(folder, sum(study_run.runs(result) for result in results))
        return 0
    table = corners.load()
    chosen = corners.select(args.corner, table) if args.corner is not None else list(table.values())
    if args.jobs is not None and args.jobs < 1:
        raise StudyError("--jobs must be at least 1")
    results, wall = study_run.timed(args.names or list(CELLS), chosen, args.build, args.jobs, args.carry)
    for line in study_run.report(results, lines, wall):
        print(line)
    return 0


def latch_command(args):
    from .rules import Kit
    from .study import latch

    if args.signoff:
        if len(args.names) != 1 or args.corner:
            raise StudyError("--signoff takes one cell, and its corner from signoff")
        setting, extracted, folder = study_run.signoff_setting()
        result = latch.Latch(args.names[0], setting, extracted, Kit()).run(folder / "latch")
        for line in latch.lines(result):
            print(line)
        usage.record(folder, study_run.runs(result))
        return 0
    table = corners.load()
    chosen = corners.select(args.corner, table) if args.corner is not None else list(table.values())
    kit = Kit()
    names = args.names or [name for name in CELLS if latch.selects(latch.stages(netlist.read(ROOT / "cells" / f"{name}.spice")))]
    held = 0
    for name in names:
        for corner in chosen:
            kind = study_run.lookup(name)
            check = latch.Latch(kind.name, study_run.project_setting(corner, kit),
                                Path(args.build) / "extracted" / f"{kind.name}.spice", kit)
            result = check.run(Path(args.build) / "study" / "latch" / kind.name / corner.name)
            for line in latch.lines(result):
                print(line)
            print(f"# {result['seconds'] / 60:.2f} core-minutes")
            held += sum(1 for entry in result["states"] if entry["held"])
    return 1 if held else 0


def signoff_corner(table):
    """The corner, netlist and run folder that signoff gives a bench, with the corner's entry of the Liberty table."""
    setting, extracted, folder = study_run.signoff_setting()
    if setting.name not in table:
        raise StudyError(f"signoff's corner {setting.name} has no Liberty file in {corners.CONFIG}")
    return setting, extracted, folder, table[setting.name]


def power_command(args):
    from .rules import Kit
    from .study import power

    table = corners.load()
    if args.signoff:
        if args.corner:
            raise StudyError("--signoff takes its corner from signoff")
        setting, extracted, folder, corner = signoff_corner(table)
        check = power.Power(args.name, setting, extracted, power.liberty_path(corner), Kit())
        result = check.run(folder / "power")
        for line in power.lines(result):
            print(line)
        usage.record(folder, study_run.runs(result))
        return 0
    chosen = corners.select(args.corner, table) if args.corner is not None else list(table.values())
    kit = Kit()
    kind = study_run.lookup(args.name)
    for corner in chosen:
        check = power.Power(kind.name, study_run.project_setting(corner, kit),
                            Path(args.build) / "extracted" / f"{kind.name}.spice", power.liberty_path(corner), kit)
        result = check.run(Path(args.build) / "power" / kind.name / corner.name)
        for line in power.lines(result):
            print(line)
        print(f"# {result['seconds']:.1f} core-seconds")
    return 0


def grid_command(args):
    from .study import grid, power

    table = corners.load()
    if args.jobs is not None and args.jobs < 1:
        raise StudyError("--jobs must be at least 1")
    if args.signoff:
        if args.corner or args.jobs:
            raise StudyError("--signoff takes its corner from signoff and runs in one process")
        setting, extracted, folder, corner = signoff_corner(table)
        if abs(corner.vdd - setting.vdd) > 1e-9:
            raise StudyError(f"signoff gives {setting.vdd:g} V at {corner.name}, the Liberty file {corner.vdd:g} V")
        check = grid.Grid(args.name, corner, extracted, power.liberty_path(corner), header=list(setting.header))
        result = check.run(folder / "grid")
        for line in grid.lines(result):
            print(line)
        usage.record(folder, study_run.runs(result))
        return 0
    chosen = corners.select(args.corner, table) if args.corner is not None else list(table.values())
    kind = study_run.lookup(args.name)
    missed = 0
    for corner in chosen:
        check = grid.Grid(kind.name, corner, Path(args.build) / "extracted" / f"{kind.name}.spice",
                          power.liberty_path(corner))
        result = check.run(Path(args.build) / "grid" / kind.name / corner.name, args.jobs)
        for line in grid.lines(result):
            print(line)
        print(f"# {result['seconds'] / 60:.2f} core-minutes")
        missed += len(grid.misses(result))
    return 1 if missed else 0


def sizing_table():
    return ROOT / "doc" / "study" / "sizing.csv"


def forms_table():
    return ROOT / "doc" / "study" / "forms.csv"


def two_stage_table():
    return ROOT / "doc" / "study" / "forms_two_stage.csv"


def two_stage_command(args):
    from . import files
    from .study import forms

    if args.check:
        raise StudyError("--check belongs to --form one-stage")
    chosen_corners, limit, table = sweep_setup(args, two_stage_table())
    started = time.monotonic()
    records = forms.sweep_two_stage(chosen_corners, args.build, args.jobs)
    wall = time.monotonic() - started
    chosen = forms.choose(records, limit)
    run = f"run of {time.strftime('%Y-%m-%d')} with --corner {args.corner}"
    files.write(table, forms.table_text(forms.two_stage_rows(records, limit, chosen), run, "two-stage",
                                        forms.TWO_STAGE_COLUMNS))
    for line in forms.two_stage_report(records, limit, chosen, wall):
        print(line)
    print(f"size: wrote {table}")
    return 0 if chosen is not None else 1


def sweep_setup(args, default_table):
    """Corners, noise-margin limit and writable table of a form sweep, from its options."""
    from . import files
    from .study import sizing

    chosen_corners = corners.select(args.corner, corners.load())
    if args.jobs is not None and args.jobs < 1:
        raise StudyError("--jobs must be at least 1")
    table = Path(args.table or default_table)
    try:
        files.probe(table.parent)
    except OSError as error:
        raise StudyError(f"cannot write to {table.parent}: {files.reason(error)}") from None
    return chosen_corners, sizing.margin_limit(), table


def size_command(args):
    from . import files
    from .study import sizing

    if args.check:
        raise StudyError("--check belongs to --form one-stage")
    chosen_corners, limit, table = sweep_setup(args, sizing_table())
    started = time.monotonic()
    records = sizing.sweep(chosen_corners, args.build, args.jobs)
    wall = time.monotonic() - started
    try:
        chosen, problem = sizing.choose(records, limit), None
    except sizing.SizingError as error:
        chosen, problem = None, str(error)
    run = f"run of {time.strftime('%Y-%m-%d')} with --corner {args.corner}"
    files.write(table, sizing.table_text(sizing.rows(records, limit, chosen), run))
    for line in sizing.report(records, limit, chosen, wall):
        print(line)
    print(f"size: wrote {table}")
    if problem:
        print(f"flupa: {problem}", file=sys.stderr)
    return 0 if chosen is not None else 1


def series_command(args):
    paths = [series.locate(name) for name in args.names] or series.schematics()
    results = [series.check(path) for path in paths]
    for line in series.report(results):
        print(line)
    problems = series.over(results)
    for problem in problems:
        print(f"flupa: {problem}", file=sys.stderr)
    return 1 if problems else 0


def forms_size_command(args):
    from . import files
    from .study import forms

    chosen_corners, limit, table = sweep_setup(args, forms_table())
    started = time.monotonic()
    records = forms.sweep(chosen_corners, args.build, args.jobs, check_drawing=args.check)
    wall = time.monotonic() - started
    chosen = forms.choose(records, limit)
    checked = ", each checked by signoff drc and lvs" if args.check else ""
    run = f"run of {time.strftime('%Y-%m-%d')} with --corner {args.corner}{checked}"
    files.write(table, forms.table_text(forms.rows(records, limit, chosen), run))
    for line in forms.report(records, limit, chosen, wall):
        print(line)
    print(f"size: wrote {table}")
    return 0 if chosen is not None else 1


def forms_command(args):
    from .rules import Kit
    from .study import forms, sizing

    chosen_corners = corners.select("typ,slow", corners.load())
    limit = sizing.margin_limit()
    started = time.monotonic()
    result = forms.compare(args.table, args.build, chosen_corners, Kit(), limit, print)
    print(f"# {result['minutes']:.2f} core-minutes, {time.monotonic() - started:.0f} s wall")
    return 0 if result["chosen"] is not None else 1


def cost_command(args):
    from . import files
    from .study import bench_cost, char_cost

    cost = char_cost if args.part == "char" else bench_cost
    chosen_corners = corners.select(args.corner, corners.load())
    if args.jobs is not None and args.jobs < 1:
        raise CharError("--jobs must be at least 1")
    variants = cost.lookup(args.variants.split(",")) if args.variants else list(cost.VARIANTS)
    table = Path(args.table or ROOT / "doc" / "study" / f"{args.part}_cost.csv")
    try:
        files.probe(table.parent)
    except OSError as error:
        raise CharError(f"cannot write to {table.parent}: {files.reason(error)}") from None
    started = time.monotonic()
    if args.part == "char":
        cost.characterise(variants, chosen_corners, args.build, args.jobs)
        cost.sample(variants, chosen_corners, args.build, args.jobs)
    else:
        cost.measure(variants, chosen_corners, args.build, args.jobs)
    found = cost.rows(args.build, chosen_corners)
    run = f"run of {time.strftime('%Y-%m-%d')} with --corner {args.corner} --jobs {args.jobs or 'every core'}"
    files.write(table, cost.table_text(found, run))
    for line in cost.report(found):
        print(line)
    print(f"cost: {time.monotonic() - started:.0f} s wall; wrote {table}")
    return 0


def check_command(args):
    # the report goes beside the drawing, so that the whole run's report in build/signoff/npcpl stays
    command = ["signoff", "run", args.config, "--only", "drawn", "-D", f"build={args.folder}",
               "--out", f"{args.folder}/signoff/drawn"]
    try:
        return subprocess.call(command)
    except FileNotFoundError:
        print("flupa: signoff is not installed", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
