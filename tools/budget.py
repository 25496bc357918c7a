"""Prints the core-minutes that each step of a CI run used beside the project's budget for it."""

import argparse
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from flupa import usage
from flupa.library import CELLS

# text, budget in core-minutes, and the figure that measures it; None is a step not yet built
ROWS = [
    ("install, unit tests and building every cell and slice", 3, "build"),
    ("  install and unit tests", None, "tests"),
    ("  drawing and extraction", None, "extract"),
    ("characterisation of every cell at both corners", 20, "char"),
    ("benches of signoff's spec rows (noise margins, switching points, latch, Liberty grid)", 3, "benches"),
    ("power benches of the energy tables", 2, "power"),
    ("critical charge of every node at both corners", 35, None),
    ("slice simulation at the transistor level and its STA", 5, None),
    ("comparison with the kit's cells", 4, None),
    ("signoff's own checks and the planted faults", 28, "signoff"),
    ("whole CI", 100, "whole"),
]

TIME_FILES = ["install", "test", "extract", "char", "signoff"]

# benches whose names start so have the power row, the rest the benches row
POWER = "power_"

# GNU time writes one of these before its figures when the command fails
FAILED = re.compile(r"Command (exited with non-zero status|terminated by signal) \d+")
FIGURES = re.compile(r"(\d+(?:\.\d+)?) (\d+(?:\.\d+)?)")

PREFIX = "budget: "


class Unknown(Exception):
    pass


@dataclass
class Figure:
    seconds: float | None = None
    runs: int | None = None
    counts_runs: bool = False
    problems: tuple = ()


def seconds(path):
    """User plus system seconds from a file that GNU time wrote with -f '%U %S'."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise Unknown(f"no time file {path}") from None
    except OSError as error:
        raise Unknown(f"cannot read {path}: {error.strerror or error}") from None
    except ValueError:
        raise Unknown(f"garbled time file {path}: not text") from None
    lines = text.splitlines()
    if len(lines) == 2 and FAILED.fullmatch(lines[0]):
        lines = lines[1:]
    found = FIGURES.fullmatch(lines[0]) if len(lines) == 1 else None
    if not found:
        raise Unknown(f"garbled time file {path}: {text[:80]!r}")
    return float(found[1]) + float(found[2])


def configuration(path):
    """The name, corners and benches of a signoff configuration."""
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except FileNotFoundError:
        raise Unknown(f"no configuration {path}") from None
    except OSError as error:
        raise Unknown(f"cannot read {path}: {error.strerror or error}") from None
    except ValueError as error:
        raise Unknown(f"garbled configuration {path}: {error}") from None
    name = table.get("name")
    if not isinstance(name, str) or not name:
        raise Unknown(f"garbled configuration {path}: no name")
    names = {}
    for key in ("corner", "bench"):
        entries = table.get(key)
        if (not isinstance(entries, list) or not entries
                or not all(isinstance(entry, dict) and isinstance(entry.get("name"), str) for entry in entries)):
            raise Unknown(f"garbled configuration {path}: no [[{key}]] entries, each with a name")
        names[key] = [entry["name"] for entry in entries]
    return name, names["corner"], names["bench"]


def characterisation_runs(build, config):
    """Simulator runs of every cell at every corner, from the results of characterisation."""
    _, corners, _ = configuration(config)
    runs = 0
    for cell in CELLS:
        for corner in corners:
            path = Path(build) / "char" / cell / corner / "result.json"
            try:
                result = json.loads(path.read_text())
            except FileNotFoundError:
                raise Unknown(f"no characterisation result {path}") from None
            except OSError as error:
                raise Unknown(f"cannot read {path}: {error.strerror or error}") from None
            except ValueError:
                raise Unknown(f"garbled characterisation result {path}") from None
            counts = result.get("runs") if isinstance(result, dict) else None
            kinds = [counts.get(kind) for kind in ("transients", "points")] if isinstance(counts, dict) else [None]
            if not all(isinstance(count, int) and not isinstance(count, bool) and count >= 0 for count in kinds):
                raise Unknown(f"no count of simulator runs in {path}")
            runs += sum(kinds)
    return runs


def bench_usage(build, config, power=False):
    """Seconds and simulator runs of every bench at every corner, from the records that the benches wrote.

    With power, the power benches alone; without it, every other bench.
    """
    name, corners, benches = configuration(config)
    spent, runs, problems = 0.0, 0, []
    for bench in [bench for bench in benches if bench.startswith(POWER) == power]:
        for corner in corners:
            try:
                record = usage.read(Path(build) / "signoff" / name / "spec" / bench / corner / usage.NAME)
            except usage.UsageError as error:
                problems.append(str(error))
                continue
            spent += record["user"] + record["system"]
            runs += record["runs"]
    if problems:
        more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
        raise Unknown(problems[0] + more)
    return spent, runs


def timed(path):
    try:
        return Figure(seconds(path))
    except Unknown as error:
        return Figure(problems=(str(error),))


def added(*parts):
    spent = [part.seconds for part in parts]
    return Figure(None if None in spent else sum(spent), problems=sum((part.problems for part in parts), ()))


def measure(times, build, config):
    """The figure of every measured row, by its key in ROWS."""
    files = {name: timed(Path(times) / name) for name in TIME_FILES}
    figures = {"tests": added(files["install"], files["test"]), "extract": files["extract"]}
    figures["build"] = added(figures["tests"], figures["extract"])

    char = Figure(files["char"].seconds, counts_runs=True, problems=files["char"].problems)
    try:
        char.runs = characterisation_runs(build, config)
    except Unknown as error:
        char.problems += (str(error),)
    figures["char"] = char

    for key, power in (("benches", False), ("power", True)):
        try:
            spent, runs = bench_usage(build, config, power)
            figures[key] = Figure(spent, runs, counts_runs=True)
        except Unknown as error:
            figures[key] = Figure(counts_runs=True, problems=(str(error),))

    # signoff's time holds the benches', as they run under it
    total = files["signoff"]
    benches = added(figures["benches"], figures["power"])
    own = Figure(problems=total.problems + benches.problems)
    if not own.problems:
        if benches.seconds > total.seconds:
            own.problems = (f"the benches' {benches.seconds:.2f} s exceed the {total.seconds:.2f} s"
                            " of the whole signoff run",)
        else:
            own.seconds = total.seconds - benches.seconds
    figures["signoff"] = own

    figures["whole"] = added(*files.values())
    return figures


def table(figures):
    """The lines of the table, without their prefix."""
    width = max(len(text) for text, _, _ in ROWS)
    lines = [f"{'step':<{width}}  {'core-minutes':>12}  {'budget':>6}  {'runs':>7}"]
    for text, budget, key in ROWS:
        figure = figures.get(key)
        if figure is None:
            minutes, runs, status = "-", "-", "not built"
        else:
            minutes = "?" if figure.seconds is None else f"{figure.seconds / 60:.2f}"
            runs = "-" if not figure.counts_runs else "?" if figure.runs is None else str(figure.runs)
            # judged on the printed figure, so that 3.00 is never over 3
            over = budget is not None and figure.seconds is not None and float(minutes) > budget
            status = "unknown" if figure.problems else "over" if over else ""
        allowed = "" if budget is None else str(budget)
        lines.append(f"{text:<{width}}  {minutes:>12}  {allowed:>6}  {runs:>7}  {status}".rstrip())
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--times", required=True, help="folder of the time files of GNU time, one a step")
    parser.add_argument("--build", default="build")
    parser.add_argument("--config", default="signoff/npcpl.toml")
    args = parser.parse_args(argv)
    figures = measure(args.times, args.build, args.config)
    for line in table(figures):
        print(PREFIX + line)
    problems = list(dict.fromkeys(problem for figure in figures.values() for problem in figure.problems))
    for problem in problems:
        print(f"{PREFIX}unknown: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
