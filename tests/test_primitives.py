import klayout.db as kdb
import pytest

from flupa.build import gds_bytes
from flupa.draw import Drawing, LayoutError
from flupa.primitives import Sizes, contact_row, mos, tap_strip, via1, via2


def regions(drawing, tmp_path, *layers):
    path = tmp_path / f"{drawing.name}.gds"
    path.write_bytes(gds_bytes(drawing))
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    out = []
    for name in layers:
        number, datatype = drawing.kit.layer(name)
        index = layout.find_layer(number, datatype)
        region = kdb.Region(top.begin_shapes_rec(index)) if index is not None else kdb.Region()
        out.append(region.merged())
    return layout.dbu, out


def test_mos_width_and_length_read_back(kit, tmp_path):
    drawing = Drawing(kit, "probe_mos")
    rows, gates, cuts = mos(drawing, "n", 1.0, 2.0, 1.0, length=0.13, fingers=1)
    dbu, (active, poly, cont) = regions(drawing, tmp_path, "Activ", "GatPoly", "Cont")
    channel = active & poly
    assert channel.count() == 1
    box = channel.bbox()
    # W runs along x and L along y: 1.000 um by 0.130 um
    assert box.width() * dbu == pytest.approx(1.0)
    assert box.height() * dbu == pytest.approx(0.13)
    # rows sit half a contact, Cnt.f and half a gate from the gate: 0.08 + 0.11 + 0.065 = 0.255
    assert gates[0] - rows[0] == pytest.approx(0.255)
    # 1.0 um less two 0.07 enclosures holds 3 contacts of 0.16 at 0.18 spacing in each row
    assert cont.count() == 6
    # active ends 0.08 + 0.07 beyond each outer row
    assert active.bbox().height() * dbu == pytest.approx(0.51 + 0.30)


def test_mos_two_fingers_share_the_middle_row(kit, tmp_path):
    drawing = Drawing(kit, "probe_stack")
    rows, gates, _ = mos(drawing, "n", 0.0, 0.0, 0.5, fingers=2)
    dbu, (active, poly) = regions(drawing, tmp_path, "Activ", "GatPoly")
    assert len(rows) == 3 and len(gates) == 2
    assert (active & poly).count() == 2


def test_mos_below_minimum_width(kit):
    drawing = Drawing(kit, "probe_small")
    with pytest.raises(LayoutError, match="below the kit's minimum"):
        mos(drawing, "n", 0.0, 0.0, 0.10)


def test_contact_row_too_narrow(kit):
    drawing = Drawing(kit, "probe_narrow")
    with pytest.raises(LayoutError, match="no contact fits"):
        contact_row(drawing, 0.0, 0.295, 0.0)


def test_dog_bone_just_under_the_contact_width(kit, tmp_path):
    drawing = Drawing(kit, "probe_dog_bone")
    rows, gates, cuts = mos(drawing, "p", 0.0, 0.0, 0.295, fingers=2)
    dbu, (active, poly, cont) = regions(drawing, tmp_path, "Activ", "GatPoly", "Cont")
    # pads of 0.16 + 2 * 0.07 keep Gat.d from the gate: 0.15 + 0.07 + 0.065
    assert gates[0] - rows[0] == pytest.approx(0.285)
    assert rows[1] - gates[0] == pytest.approx(0.285)
    channels = [polygon.bbox() for polygon in (active & poly).each()]
    assert len(channels) == 2
    assert all(box.width() * dbu == pytest.approx(0.295) and box.height() * dbu == pytest.approx(0.13) for box in channels)
    for y in rows:
        probe = kdb.Region(kdb.Box(-1000, round(y / dbu) - 1, 1000, round(y / dbu) + 1))
        pad = (active & probe).bbox()
        assert pad.left * dbu == pytest.approx(0.0) and pad.right * dbu == pytest.approx(0.30)
    assert cont.count() == 3
    assert all(left == pytest.approx(0.07) for left, _ in cuts)

    # the shoulders of the pads beside the channel sit exactly Gat.d from each gate
    shoulders = active - kdb.Region(kdb.Box(0, -1000, round(0.295 / dbu), 3000))
    gaps = []
    for shoulder in (polygon.bbox() for polygon in shoulders.each()):
        for line in (polygon.bbox() for polygon in poly.each()):
            gaps.append(max(shoulder.bottom - line.top, line.bottom - shoulder.top) * dbu)
    assert shoulders.count() == 3
    assert min(gaps) == pytest.approx(0.07)


def test_plain_device_at_the_contact_width(kit, tmp_path):
    drawing = Drawing(kit, "probe_plain")
    rows, gates, _ = mos(drawing, "p", 0.0, 0.0, 0.30, fingers=2)
    dbu, (active, cont) = regions(drawing, tmp_path, "Activ", "Cont")
    assert gates[0] - rows[0] == pytest.approx(0.255)
    assert active.count() == 1
    assert active.area() == active.bbox().area()
    assert active.bbox().width() * dbu == pytest.approx(0.30)
    assert cont.count() == 3


def test_mos_pitch_below_its_own(kit):
    drawing = Drawing(kit, "probe_pitch")
    mos(drawing, "p", 0.0, 0.0, 0.15, pitch=0.285)
    with pytest.raises(LayoutError, match="row pitch 0.28 um of mos W=0.15 is below its own 0.285 um"):
        mos(drawing, "p", 2.0, 0.0, 0.15, pitch=0.28)


def test_dog_bone_pitch_taken_by_a_wide_device(kit, tmp_path):
    drawing = Drawing(kit, "probe_shared")
    sizes = Sizes(kit)
    pitch = max(sizes.mos_pitch(0.15), sizes.mos_pitch(2.0))
    _, narrow, _ = mos(drawing, "p", 0.0, 0.0, 0.15, fingers=2, pitch=pitch)
    _, wide, _ = mos(drawing, "n", 1.0, 0.0, 2.0, fingers=2, pitch=pitch)
    assert narrow == wide == [pytest.approx(0.285), pytest.approx(0.855)]


def test_mos_width_off_the_grid(kit):
    with pytest.raises(LayoutError, match="off the kit's 0.005 um grid"):
        mos(Drawing(kit, "probe_grid"), "n", 0.0, 0.0, 1.0025)


def test_mos_kind(kit):
    with pytest.raises(LayoutError, match="n or p"):
        mos(Drawing(kit, "probe_kind"), "x", 0.0, 0.0, 1.0)


def test_tap_strip_held_back_from_the_ends(kit, tmp_path):
    drawing = Drawing(kit, "probe_tap")
    tap_strip(drawing, "p", 0.0, 0.0, 4.2, 0.42)
    dbu, (active, cont, psd) = regions(drawing, tmp_path, "Activ", "Cont", "pSD")
    # held back by NW.e (0.24), so the first and last of ten contact places are left out
    assert active.bbox().bottom * dbu == pytest.approx(0.24)
    assert cont.count() == 8
    assert psd.bbox().width() * dbu == pytest.approx(0.30 + 2 * 0.03)


def test_via_stacks(kit, tmp_path):
    drawing = Drawing(kit, "probe_via")
    via1(drawing, 0.0, 0.0)
    via2(drawing, 2.0, 0.0)
    sizes = Sizes(kit)
    dbu, (cut1, cut2, metal1, metal3) = regions(drawing, tmp_path, "Via1", "Via2", "Metal1", "Metal3")
    assert cut1.bbox().width() * dbu == pytest.approx(0.19)
    assert cut2.bbox().width() * dbu == pytest.approx(0.19)
    # metal1 pad: 0.19 plus the 0.05 endcaps along x, plus 0.01 along y
    assert metal1.bbox().width() * dbu == pytest.approx(0.29)
    assert metal1.bbox().height() * dbu == pytest.approx(sizes.wire)
    assert metal3.bbox().width() * dbu == pytest.approx(0.29)
