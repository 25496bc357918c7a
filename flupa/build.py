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
        library.write_gds(str(path), timestamp=_epoch())
        return path.read_bytes()


def _epoch():
    import datetime
    return datetime.datetime(2000, 1, 1)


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
    return {
        f"gds/{array.NAME}.gds": gds_bytes(drawing),
        f"cdl/{array.NAME}.spice": array.schematic(drawing, ports).encode(),
        f"lef/{array.NAME}.lef": views.lef(drawing, directions, ["VDD", "VSS"]).encode(),
    }


def write_all(out, files):
    """Write every view, or none: each goes to a temporary file first and all are renamed at the end."""
    out = Path(out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        for relative in files:
            (out / relative).parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise BuildError(f"cannot write to {out}: {error.strerror}") from None
    staged = []
    try:
        for relative, data in files.items():
            target = out / relative
            handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.")
            staged.append((temporary, target))
            with os.fdopen(handle, "wb") as stream:
                stream.write(data)
        for temporary, target in staged:
            os.replace(temporary, target)
    except OSError as error:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
        raise BuildError(f"cannot write to {out}: {error.strerror}") from None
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
