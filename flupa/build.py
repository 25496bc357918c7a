import datetime
import os
import sys
import tempfile
from pathlib import Path

import gdstk

from . import ROOT, array, netlist, views
from .char import CharError, corners, liberty
from .files import reason, stage
from .library import CELLS, lookup
from .rules import Kit


class BuildError(Exception):
    pass


def gds_bytes(drawing):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "out.gds"
        # a fixed timestamp keeps rebuilt GDS byte for byte the same
        library.write_gds(str(path), timestamp=datetime.datetime(2000, 1, 1))
        return path.read_bytes()


TIMING_CORNER = "typ"


def typical_delays():
    """Arc delays of the committed typical Liberty at the middle of each table, by cell; none without the file."""
    corner = corners.load()[TIMING_CORNER]
    path = ROOT / corner.liberty
    if not path.is_file():
        return corner.liberty, {}
    try:
        return corner.liberty, liberty.arc_delays(liberty.parse(path.read_text(), corner.liberty))
    except CharError as error:
        raise BuildError(str(error)) from None


def cell_views(kit, kind, delays=None):
    drawing = kind.generate(kit)
    path = ROOT / "cells" / f"{kind.name}.spice"
    if not path.is_file():
        raise BuildError(f"{kind.name}: no schematic {path}")
    schematic = netlist.read(path)
    functions = {output: netlist.output_function(schematic, output).verilog() for output in kind.outputs}
    source, arcs = delays or typical_delays()
    if kind.name not in arcs:
        print(f"flupa: {kind.name} is not in {source}, so its Verilog has no delays yet", file=sys.stderr)
    return drawing, {
        f"gds/{kind.name}.gds": gds_bytes(drawing),
        f"cdl/{kind.name}.cdl": views.cdl(path.read_text(), kind.directions, str(path)).encode(),
        f"lef/{kind.name}.lef": views.lef(drawing, kind.directions, kind.ports).encode(),
        f"verilog/{kind.name}.v": views.verilog(kind.name, kind.inputs, functions, arcs.get(kind.name), source).encode(),
    }


def array_views(kit, drawings):
    drawing = array.generate(kit, drawings)
    ports = {name: CELLS[name].inputs + list(CELLS[name].outputs) + CELLS[name].supplies for name in drawings}
    directions = {"VDD": "INOUT", "VSS": "INOUT"}
    # test structures stay out of the library folders, so that lef/*.lef is the library
    return {
        f"array/{array.NAME}.gds": gds_bytes(drawing),
        f"array/{array.NAME}.spice": array.schematic(drawing, ports).encode(),
        f"array/{array.NAME}.lef": views.lef(drawing, directions, ["VDD", "VSS"]).encode(),
    }


def write_all(out, files):
    """Write every view, or none.

    Each view goes to a temporary file first and all are renamed at the end. When a rename fails or
    the write is interrupted, the views already renamed are put back as they were, and views that did
    not exist are removed.
    """
    out = Path(out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        for relative in files:
            (out / relative).parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise BuildError(f"cannot write to {out}: {error.strerror}") from None
    staged = []
    backups = []
    try:
        for relative, data in files.items():
            target = out / relative
            staged.append((stage(target, data), target))
        for temporary, target in staged:
            backup = None
            if target.exists():
                backup = tempfile.mktemp(dir=target.parent, prefix=f".{target.name}.old.")
                os.link(target, backup)
            backups.append((target, backup))
            os.replace(temporary, target)
    except BaseException as error:
        for target, backup in backups:
            if backup is None:
                if target.exists():
                    target.unlink()
            elif target.exists() and os.path.samefile(backup, target):
                # the rename that failed left the old view in place; rename would not drop a second link
                os.unlink(backup)
            else:
                os.replace(backup, target)
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
        if isinstance(error, OSError):
            raise BuildError(f"cannot write to {out}: {reason(error)}") from None
        raise
    for _, backup in backups:
        if backup is not None:
            os.unlink(backup)
    return [out / relative for relative in files]


def build_cells(names, out, kit_name="ihp-sg13g2"):
    kit = Kit(kit_name)
    files = {}
    delays = typical_delays()
    for name in names:
        _, views_of_cell = cell_views(kit, lookup(name), delays)
        files.update(views_of_cell)
    return write_all(out, files)


def build_library(out, kit_name="ihp-sg13g2"):
    kit = Kit(kit_name)
    files = {}
    drawings = {}
    delays = typical_delays()
    for name, kind in CELLS.items():
        drawing, views_of_cell = cell_views(kit, kind, delays)
        drawings[name] = drawing
        files.update(views_of_cell)
    files.update(array_views(kit, drawings))
    return write_all(out, files)
