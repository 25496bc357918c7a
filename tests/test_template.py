import copy

import klayout.db as kdb
import pytest

from flupa import module, template
from flupa.build import gds_bytes
from flupa.draw import Drawing, LayoutError
from flupa.template import Frame


def test_column_numbers(kit):
    frame = Frame(kit)
    assert frame.pitch == pytest.approx(9.60)
    # via1 pad on track 1 ends at 0.48 + 0.095 + 0.01; the metal1 over a pMOS contact keeps M1.b from it,
    # reaches M1.c1 past the contact, and the contact sits Cnt.c inside the active
    assert frame.pmos_left == pytest.approx(0.48 + 0.095 + 0.01 + 0.18 + 0.05 - 0.07)
    assert frame.pmos_right == pytest.approx(0.745 + 1.10)
    assert frame.psd_left == pytest.approx(0.745 - 0.30)
    assert frame.psd_right == pytest.approx(1.845 + 0.30)
    assert frame.nwell_right == pytest.approx(1.845 + 0.31)
    assert frame.nmos_left == pytest.approx(2.155 + 0.31)
    assert frame.nwell_left == pytest.approx(-0.15 - 0.24)
    # the same from the other side for a pad on track 19 at 9.12
    assert frame.nmos_right == pytest.approx(9.12 - 0.095 - 0.01 - 0.18 - 0.05 + 0.07)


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
    # pSD starts pSD.i left of the pMOS band at 0.745 and must stay 0.15 + 0.03 from the ntap1 strip
    changed = copy.copy(kit)
    changed.rules = dict(kit.rules, pSD_i=0.565)
    Frame(changed)
    changed.rules = dict(kit.rules, pSD_i=0.57)
    with pytest.raises(LayoutError, match=r"pSD edge too close.*pSD\.i of 0\.57 um.*pSD\.d1"):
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


def every_drawing(drawings, corner_drawings):
    """The library at its present sizing and every module cell at the corners of the sizing sweep."""
    return list(drawings.items()) + [(f"{name} at {point}", drawing) for (name, point), drawing in corner_drawings.items()]


def test_every_cell_has_the_same_well_and_implant_edges(kit, drawings, corner_drawings, tmp_path):
    frame = Frame(kit)
    for name, drawing in every_drawing(drawings, corner_drawings):
        assert drawing.width == pytest.approx(frame.pitch), name
        assert round(drawing.height / 0.42, 6) == int(round(drawing.height / 0.42)), name
        assert edges(kit, drawing, tmp_path, "NWell") == [frame.nwell_left, frame.nwell_right], name
        assert edges(kit, drawing, tmp_path, "pSD") == [frame.psd_left, frame.psd_right, 9.42, 9.78], name


def test_cells_keep_off_reserved_tracks_and_metal3(kit, drawings, corner_drawings):
    frame = Frame(kit)
    for name, drawing in every_drawing(drawings, corner_drawings):
        assert drawing.shapes("Metal3") == [], name
        for x0, _, x1, _ in drawing.shapes("Metal2"):
            centre = round((x0 + x1) / 2, 3)
            if centre in (0.0, frame.pitch):
                continue
            track = centre / frame.track_pitch
            assert abs(track - round(track)) < 1e-6, (name, centre)
            assert round(track) in template.CELL_TRACKS, (name, centre)


def test_pins_on_cell_tracks_at_an_edge(kit, drawings, corner_drawings):
    frame = Frame(kit)
    for name, drawing in every_drawing(drawings, corner_drawings):
        for net, layer, (x0, y0, x1, y1) in drawing.pins:
            if net in ("VDD", "VSS"):
                continue
            assert layer == "Metal2"
            assert round((x0 + x1) / 2 / frame.track_pitch) in template.CELL_TRACKS
            assert y0 == pytest.approx(0.105) or y1 == pytest.approx(drawing.height - 0.105), (name, net)


SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Activ": 0.21, "GatPoly": 0.18, "Cont": 0.18, "Via1": 0.22}


def test_shapes_keep_half_their_spacing_from_top_and_bottom(drawings, corner_drawings):
    # rails, straps, wells, implants and the tap strips run the whole height and are meant to touch
    for name, drawing in every_drawing(drawings, corner_drawings):
        for layer, space in SPACING.items():
            for x0, y0, x1, y1 in drawing.shapes(layer):
                if y0 <= 0 and y1 >= drawing.height:
                    continue
                assert y0 >= space / 2 - 1e-9, (name, layer, (x0, y0, x1, y1))
                assert drawing.height - y1 >= space / 2 - 1e-9, (name, layer, (x0, y0, x1, y1))


def signal_metal1(drawing):
    """Metal1 that does not touch a rail, in nm."""
    unit = 1000
    metal, rails = kdb.Region(), kdb.Region()
    for x0, y0, x1, y1 in drawing.shapes("Metal1"):
        metal.insert(kdb.Box(round(x0 * unit), round(y0 * unit), round(x1 * unit), round(y1 * unit)))
    for net, layer, (x0, y0, x1, y1) in drawing.pins:
        if layer == "Metal1":
            rails.insert(kdb.Box(round(x0 * unit), round(y0 * unit), round(x1 * unit), round(y1 * unit)))
    return metal.merged().not_interacting(rails)


def pad_clearance(drawing, track):
    """Least distance in um from signal Metal1 to a 0.21 um via1 pad on a track; the pad runs the whole height."""
    centre = round(track * 480)
    gaps = [max(box.left - centre, centre - box.right) - 105 for box in (polygon.bbox() for polygon in signal_metal1(drawing).each())]
    return max(min(gaps), 0) / 1000


def test_signal_metal1_clears_a_via1_on_the_bus_tracks(kit, drawings, corner_drawings):
    widest = module.generate(kit, "npx_and2", sizes=dict(module.SIZES, inverter_n=6.39, inverter_p=template.PMOS_BAND))
    strips = module.generate(kit, "npx_xor2", sizes=dict(module.SIZES, **{"pass": 2.03}))
    extra = [("widest npx_and2", widest), ("widest strips of npx_xor2", strips)]
    for name, drawing in every_drawing(drawings, corner_drawings) + extra:
        for track in (1, 19):
            assert pad_clearance(drawing, track) >= 0.18 - 1e-9, (name, track)


def probe(kit, *spans):
    drawing = Drawing(kit, "probe")
    drawing.width, drawing.height = 9.6, 0.84
    for left, right in spans:
        drawing.rect("Metal1", left, 0.2, right, 0.41)
    return drawing


def test_pad_clearance_at_the_limit_on_both_sides(kit):
    # pad edges at 0.585 (track 1) and 9.015 (track 19); a line 0.18 um away passes, one 0.175 um away fails
    assert pad_clearance(probe(kit, (0.765, 1.5)), 1) == pytest.approx(0.18)
    assert pad_clearance(probe(kit, (0.76, 1.5)), 1) == pytest.approx(0.175)
    assert pad_clearance(probe(kit, (8.0, 8.835)), 19) == pytest.approx(0.18)
    assert pad_clearance(probe(kit, (8.0, 8.84)), 19) == pytest.approx(0.175)
    assert pad_clearance(probe(kit, (0.4, 0.5)), 1) == 0


def test_pad_clearance_takes_the_nearest_line_in_either_order(kit):
    near, far = (0.76, 1.0), (1.3, 1.6)
    assert pad_clearance(probe(kit, near, far), 1) == pytest.approx(0.175)
    assert pad_clearance(probe(kit, far, near), 1) == pytest.approx(0.175)
