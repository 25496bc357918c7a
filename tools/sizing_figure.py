"""Plot of doc/study.rst from the table that flupa size writes: NM_H at slow against the slow stage delay."""

import argparse
import csv
import sys
from pathlib import Path

from flupa import ROOT

NEEDED = ("pass_um", "wn_um", "wp_um", "status", "nm_h_slow_pct", "delay_slow_ps", "qcrit_typ_fc", "qualifies", "chosen")


class TableError(Exception):
    pass


def read(path):
    """The measured points of the sweep's table, and the run that its first line names."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}; run flupa size")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# written by flupa size"):
        raise TableError(f"{path} was not written by flupa size")
    run = lines[0].split(", ", 1)[1] if ", " in lines[0] else ""
    reader = csv.DictReader(lines[1:])
    missing = [name for name in NEEDED if name not in (reader.fieldnames or [])]
    if missing:
        raise TableError(f"{path} lacks the columns {' '.join(missing)}")
    points = []
    for number, row in enumerate(reader, start=3):
        if row["status"] != "ok":
            continue
        try:
            points.append({
                "label": f"{float(row['pass_um']):g}/{float(row['wn_um']):g}/{float(row['wp_um']):g}",
                "nm_h": float(row["nm_h_slow_pct"]),
                "delay": float(row["delay_slow_ps"]),
                "qcrit": float(row["qcrit_typ_fc"]),
                "qualifies": row["qualifies"] == "yes",
                "chosen": row["chosen"] == "yes",
            })
        except (TypeError, ValueError):
            raise TableError(f"{path} line {number}: unreadable figures") from None
    if not points:
        raise TableError(f"{path} has no measured point")
    return points, run


def plot(points, run, limit, guard, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    qualified = [point for point in points if point["qualifies"]]
    refused = [point for point in points if not point["qualifies"]]
    charges = [point["qcrit"] for point in points]
    scale = dict(c=None, cmap="viridis", vmin=min(charges), vmax=max(charges))
    for group, marker, name in ((refused, "x", "refused"), (qualified, "o", "qualifies")):
        if group:
            dots = axes.scatter([point["delay"] for point in group], [point["nm_h"] for point in group], marker=marker,
                                **dict(scale, c=[point["qcrit"] for point in group]), label=name)
    figure.colorbar(dots, ax=axes, label="output critical charge at typ (fC)")
    axes.axhline(limit, color="grey", linewidth=0.8)
    axes.axhline(guard, color="grey", linewidth=0.8, linestyle="--")
    for point in points:
        if point["chosen"]:
            axes.annotate(f"chosen {point['label']}", (point["delay"], point["nm_h"]), textcoords="offset points",
                          xytext=(8, -12))
    axes.set_xlabel("stage delay at slow (ps)")
    axes.set_ylabel("NM_H at slow (% of VDD)")
    axes.set_title(f"npx_xor2 sizing, pass/Wn/Wp in um ({run})", fontsize=9)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=str(ROOT / "doc" / "study" / "sizing.csv"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "study" / "sizing.png"))
    parser.add_argument("--limit", type=float, default=None, help="NM limit in % of VDD (default: the specification's)")
    args = parser.parse_args(argv)
    from flupa.study import sizing
    try:
        limit = args.limit if args.limit is not None else sizing.margin_limit()
        points, run = read(args.table)
    except (TableError, sizing.SizingError) as error:
        print(f"sizing_figure: {error}", file=sys.stderr)
        return 2
    from flupa.char import corners
    slow = corners.load()["slow"]
    # the guard line holds at slow, where it lies highest in percent
    plot(points, run, limit, limit + 100 * sizing.GUARD / slow.vdd, args.out)
    print(f"sizing_figure: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
