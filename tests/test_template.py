import copy

import klayout.db as kdb
import pytest

from flupa import template
from flupa.build import gds_bytes
from flupa.draw import LayoutError
from flupa.template import Frame


def test_column_numbers(kit):
    frame = Frame(kit)
    assert frame.pitch == pytest.approx(9.60)
    # via1 pad on track 1 ends at 0.48 + 0.095 + 0.01; the pMOS contact keeps M1.b and Cnt.c from it
    assert frame.pmos_left == pytest.approx(0.48 + 0.095 + 0.01 + 0.18 - 0.07)
    assert frame.psd_left == pytest.approx(0.695 - 0.30)
    assert frame.psd_right == pytest.approx(1.795 + 0.30)
    assert frame.nwell_right == pytest.approx(2.105)
    assert frame.nmos_left == pytest.approx(2.105 + 0.31)
    assert frame.nwell_left == pytest.approx(-0.15 - 0.24)


def test_rail_just_too_wide(kit, monkeypatch):
    # 0.39 leaves the via1 pad on track 1 exactly 0.18 from the rail; 0.40 leaves 0.175
    monkeypatch.setattr(template, "RAIL_WIDTH", 0.39)
    Frame(kit)
    monkeypatch.setattr(template, "RAIL_WIDTH", 0.40)
    with pytest.raises(LayoutError, match="rail too wide"):
        Frame(kit)


def test_strap_just_too_wide(kit, monkeypatch):
    monkeypatch.setattr(template, "STRAP_WIDTH", 0.34)
    Frame(kit)
    monkeypatch.setattr(template, "STRAP_WIDTH", 0.35)
    with pytest.raises(LayoutError, match="strap too wide"):
        Frame(kit)


def test_psd_just_too_close_to_the_ntap(kit):
    # pSD starts pSD.i left of the pMOS band at 0.695 and must stay 0.15 + 0.03 from the ntap1 strip
    changed = copy.copy(kit)
    changed.rules = dict(kit.rules, pSD_i=0.515)
    Frame(changed)
    changed.rules = dict(kit.rules, pSD_i=0.52)
    with pytest.raises(LayoutError, match="pSD edge too close"):
        Frame(changed)


def edges(kit, drawing, tmp_path, layer):
    path = tmp_path / f"{drawing.name}.gds"
    path.write_bytes(gds_bytes(drawing))
    layout = kdb.Layout()
    layout.read(str(path))
    number, datatype = kit.layer(layer)
    region = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(number, datatype))).merged()
    return sorted({round(polygon.bbox().left * layout.dbu, 3) for polygon in region.each()} |
                  {round(polygon.bbox().right * layout.dbu, 3) for polygon in region.each()})


def test_every_cell_has_the_same_well_and_implant_edges(kit, drawings, tmp_path):
    frame = Frame(kit)
    for name, drawing in drawings.items():
        assert drawing.width == pytest.approx(frame.pitch), name
        assert round(drawing.height / 0.42, 6) == int(round(drawing.height / 0.42)), name
        assert edges(kit, drawing, tmp_path, "NWell") == [frame.nwell_left, frame.nwell_right], name
        assert edges(kit, drawing, tmp_path, "pSD") == [frame.psd_left, frame.psd_right, 9.42, 9.78], name


def test_cells_keep_off_reserved_tracks_and_metal3(kit, drawings):
    frame = Frame(kit)
    for name, drawing in drawings.items():
        assert drawing.shapes("Metal3") == [], name
        for x0, _, x1, _ in drawing.shapes("Metal2"):
            centre = round((x0 + x1) / 2, 3)
            if centre in (0.0, frame.pitch):
                continue
            track = centre / frame.track_pitch
            assert abs(track - round(track)) < 1e-6, (name, centre)
            assert round(track) in template.CELL_TRACKS, (name, centre)


def test_pins_on_cell_tracks_at_an_edge(kit, drawings):
    frame = Frame(kit)
    for name, drawing in drawings.items():
        for net, layer, (x0, y0, x1, y1) in drawing.pins:
            if net in ("VDD", "VSS"):
                continue
            assert layer == "Metal2"
            assert round((x0 + x1) / 2 / frame.track_pitch) in template.CELL_TRACKS
            assert y0 == pytest.approx(0.105) or y1 == pytest.approx(drawing.height - 0.105), (name, net)
