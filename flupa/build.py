import datetime
import os
import tempfile
from pathlib import Path

import gdstk

from . import array, views
from .library import CELLS, lookup
from .rules import Kit

ROOT = Path(__file__).resolve().parent.parent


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


def cell_views(kit, kind):
    drawing = kind.generate(kit)
    schematic = ROOT / "cells" / f"{kind.name}.spice"
    if not schematic.is_file():
        raise BuildError(f"{kind.name}: no schematic {schematic}")
    inputs = kind.inputs
    return drawing, {
        f"gds/{kind.name}.gds": gds_bytes(drawing),
        f"cdl/{kind.name}.cdl": views.cdl(schematic.read_text(), kind.directions).encode(),
        f"lef/{kind.name}.lef": views.lef(drawing, kind.directions, kind.ports).encode(),
        f"verilog/{kind.name}.v": views.verilog(kind.name, inputs, kind.outputs).encode(),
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

    Each view goes to a temporary file first and all are renamed at the end. When a rename fails,
    the views already renamed are put back as they were, and views that did not exist are removed.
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
            handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.")
            staged.append((temporary, target))
            with os.fdopen(handle, "wb") as stream:
                stream.write(data)
        for temporary, target in staged:
            backup = None
            if target.exists():
                backup = tempfile.mktemp(dir=target.parent, prefix=f".{target.name}.old.")
                os.link(target, backup)
            backups.append((target, backup))
            os.replace(temporary, target)
    except OSError as error:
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
        raise BuildError(f"cannot write to {out}: {error.strerror}") from None
    for _, backup in backups:
        if backup is not None:
            os.unlink(backup)
    return [out / relative for relative in files]


def build_cells(names, out, kit_name="ihp-sg13g2"):
    kit = Kit(kit_name)
    files = {}
    for name in names:
        _, views_of_cell = cell_views(kit, lookup(name))
        files.update(views_of_cell)
    return write_all(out, files)


def build_library(out, kit_name="ihp-sg13g2"):
    kit = Kit(kit_name)
    files = {}
    drawings = {}
    for name, kind in CELLS.items():
        drawing, views_of_cell = cell_views(kit, kind)
        drawings[name] = drawing
        files.update(views_of_cell)
    files.update(array_views(kit, drawings))
    return write_all(out, files)
