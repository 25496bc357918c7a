import math

from .draw import LayoutError, fit


class Sizes:
    """Dimensions derived from the kit's rule values, so that no rule is typed twice."""

    def __init__(self, kit):
        rule = kit.rule
        self.grid = kit.grid
        self.cont = rule("Cnt.a")
        self.cont_space = rule("Cnt.b")
        self.active_cont = rule("Cnt.c")
        self.poly_cont = rule("Cnt.d")
        self.poly_cont_active = rule("Cnt.e")
        self.cont_gate = rule("Cnt.f")
        self.active_min = rule("Act.a")
        self.active_space = rule("Act.b")
        self.active_extension = rule("Act.c")
        self.gate_active = rule("Gat.d")
        self.endcap = rule("Gat.c")
        self.poly_space = rule("Gat.b")
        self.length = rule("Gat.a1")
        self.m1_width = rule("M1.a")
        self.m1_space = rule("M1.b")
        self.m1_cont_end = rule("M1.c1")
        self.via1 = rule("V1.a")
        self.via1_space = rule("V1.b")
        self.m1_via = rule("V1.c")
        self.m1_via_end = rule("V1.c1")
        # the table gives Metal2 to Metal5 and Via2 to Via4 one value each
        self.m2_width = rule("Mn.a")
        self.m2_space = rule("Mn.b")
        self.m2_via = rule("Mn.c")
        self.m2_via_end = rule("Vn.c1")
        self.via2 = rule("Vn.a")
        self.via2_space = rule("Vn.b")
        self.m3_via = rule("Mn.c")
        self.m3_via_end = rule("Vn.c1")
        self.psd_active = rule("pSD.c1")

        # a metal1 line that carries a via1 anywhere along it
        self.wire = self.via1 + 2 * self.m1_via
        # lanes of metal1 lines: two via1 on one metal2 track must keep their spacing too
        self.wire_pitch = max(self.wire + self.m1_space, self.via1 + self.via1_space)
        self.m1_area = rule("M1.d")
        self.m2_area = rule("Mn.d")
        self.via_pad = self.via1 + 2 * self.m1_via_end
        # metal1 past the end cut of a line, which may be a contact or a via1
        self.wire_end = max(self.m1_cont_end, self.m1_via_end)
        self.poly_pad = self.cont + 2 * self.poly_cont
        self.tap_width = self.cont + 2 * self.active_cont
        # diffusion row centre to gate centre, and active beyond the outer rows
        self.row_pitch = self.cont / 2 + self.cont_gate + self.length / 2
        self.active_end = self.cont / 2 + self.active_cont

    def up(self, value):
        return round(math.ceil(round(value / self.grid, 6)) * self.grid, 6)

    def dog_bone(self, width):
        """True for an active too narrow for a contact, which gets pads of the contact's width at its rows."""
        return width < self.tap_width - 1e-9

    def footprint(self, width):
        """Drawn width of a device's active, pads included."""
        return self.tap_width if self.dog_bone(width) else width

    def mos_pitch(self, width, length=None):
        """Diffusion row centre to gate centre for a device of this width."""
        length = length or self.length
        pitch = self.cont / 2 + self.cont_gate + length / 2
        if self.dog_bone(width):
            pad = self.tap_width
            pitch = max(pitch,
                        pad / 2 + self.gate_active + length / 2,
                        (pad + self.active_space) / 2,
                        self.active_extension + length / 2 - pad / 2)
        return self.up(pitch)


def mos(drawing, kind, x0, y0, width, length=None, fingers=1, contacts=True, gates=True, pitch=None):
    """Vertical active strip with horizontal gates; returns the centre y of each diffusion row and gate.

    Row 0 is at y0, and rows and gates alternate upwards, so a strip of n fingers has n + 1 rows. An
    active narrower than a contact needs is drawn as a dog-bone, with its channel at the device width and
    a pad of the contact's width at each row, both starting at x0. A pitch larger than the device's own
    lines it up with another device that shares its gates.
    """
    sizes = Sizes(drawing.kit)
    length = length or sizes.length
    if kind not in ("n", "p"):
        raise LayoutError(f"mos kind must be n or p, not {kind!r}")
    if width < sizes.active_min or length < sizes.length or fingers < 1:
        raise LayoutError(f"{drawing.name}: mos W={width} L={length} fingers={fingers} is below the kit's minimum")
    if abs(width - drawing.snap(width)) > 1e-9:
        raise LayoutError(f"{drawing.name}: mos W={width} is off the kit's {sizes.grid:g} um grid")
    own = sizes.mos_pitch(width, length)
    pitch = pitch or own
    if pitch < own - 1e-9:
        raise LayoutError(f"{drawing.name}: row pitch {pitch:g} um of mos W={width:g} is below its own {own:g} um")
    rows = [y0 + 2 * pitch * index for index in range(fingers + 1)]
    gate_ys = [y0 + pitch * (2 * index + 1) for index in range(fingers)]
    right = x0 + sizes.footprint(width)
    if sizes.dog_bone(width):
        drawing.rect("Activ", x0, rows[0], x0 + width, rows[-1])
        for y in rows:
            drawing.rect("Activ", x0, y - sizes.active_end, right, y + sizes.active_end)
    else:
        drawing.rect("Activ", x0, rows[0] - sizes.active_end, right, rows[-1] + sizes.active_end)
    cuts = []
    if contacts:
        for y in rows:
            cuts.append(contact_row(drawing, x0, right, y))
    if gates:
        for y in gate_ys:
            gate(drawing, x0 - sizes.endcap, x0 + width + sizes.endcap, y, length)
    return rows, gate_ys, cuts


def contact_places(drawing, x0, x1):
    """Left edges of the contacts that a row across active x0..x1 holds, centred in it."""
    sizes = Sizes(drawing.kit)
    usable = x1 - x0 - 2 * sizes.active_cont
    count = fit(usable, sizes.cont, sizes.cont_space)
    if count == 0:
        raise LayoutError(f"{drawing.name}: no contact fits in active {x0}..{x1}")
    span = count * sizes.cont + (count - 1) * sizes.cont_space
    start = drawing.snap((x0 + x1 - span) / 2)
    return [drawing.snap(start + index * (sizes.cont + sizes.cont_space)) for index in range(count)]


def contact_row(drawing, x0, x1, y):
    """Contacts across active x0..x1 at y; returns the left edge of the first and the right edge of the last."""
    sizes = Sizes(drawing.kit)
    boxes = []
    for left in contact_places(drawing, x0, x1):
        boxes.append(drawing.rect("Cont", left, y - sizes.cont / 2, left + sizes.cont, y + sizes.cont / 2))
    return (boxes[0][0], boxes[-1][2])


def gate(drawing, x0, x1, y, length=None):
    sizes = Sizes(drawing.kit)
    length = length or sizes.length
    return drawing.rect("GatPoly", x0, y - length / 2, x1, y + length / 2)


def poly_stub(drawing, x, y0, y1, length=None):
    sizes = Sizes(drawing.kit)
    length = length or sizes.length
    return drawing.rect("GatPoly", x - length / 2, min(y0, y1) - length / 2, x + length / 2, max(y0, y1) + length / 2)


def poly_contact(drawing, x, y, upright=False):
    """Contact on a poly pad; an upright pad carries its metal1 vertically, long enough for the area rule."""
    sizes = Sizes(drawing.kit)
    half = sizes.poly_pad / 2
    drawing.rect("GatPoly", x - half, y - half, x + half, y + half)
    drawing.rect("Cont", x - sizes.cont / 2, y - sizes.cont / 2, x + sizes.cont / 2, y + sizes.cont / 2)
    if upright:
        length = max(sizes.via_pad, sizes.m1_area / sizes.wire)
        drawing.rect("Metal1", x - sizes.wire / 2, y - length / 2, x + sizes.wire / 2, y + length / 2)
    else:
        hwire(drawing, x - sizes.cont / 2, x + sizes.cont / 2, y)


def hwire(drawing, x0, x1, y, width=None):
    """Horizontal metal1 line; its ends pass the given span by the endcap of a contact or via1."""
    sizes = Sizes(drawing.kit)
    width = width or sizes.wire
    x0, x1 = sorted((x0, x1))
    end = sizes.wire_end
    return drawing.rect("Metal1", x0 - end, y - width / 2, x1 + end, y + width / 2)


def wire_between(drawing, x0, x1, y):
    """Metal1 line joining two via1 or contact centres."""
    sizes = Sizes(drawing.kit)
    x0, x1 = sorted((x0, x1))
    return hwire(drawing, x0 - sizes.via1 / 2, x1 + sizes.via1 / 2, y)


def vwire(drawing, x, y0, y1, layer="Metal2", width=None):
    sizes = Sizes(drawing.kit)
    width = width or sizes.m2_width
    y0, y1 = sorted((y0, y1))
    return drawing.rect(layer, x - width / 2, y0, x + width / 2, y1)


def pin_stub(drawing, net, x, edge, y):
    """Metal2 pin from a cell edge to a via at y, lengthened past the via where the area rule needs it."""
    sizes = Sizes(drawing.kit)
    width = sizes.m2_width
    length = max(abs(y - edge) + sizes.via1 / 2 + sizes.m2_via_end, sizes.m2_area / width)
    end = edge + length if y > edge else edge - length
    return drawing.pin("Metal2", net, x - width / 2, edge, x + width / 2, end)


def via1(drawing, x, y, upright=False):
    """Via1 with a vertical metal2 pad, and a metal1 pad along x or, upright, along y and long enough for the area rule."""
    sizes = Sizes(drawing.kit)
    half = sizes.via1 / 2
    drawing.rect("Via1", x - half, y - half, x + half, y + half)
    if upright:
        length = max(sizes.via_pad, sizes.m1_area / sizes.wire)
        drawing.rect("Metal1", x - sizes.wire / 2, y - length / 2, x + sizes.wire / 2, y + length / 2)
    else:
        hwire(drawing, x - half, x + half, y)
    m2_half = max(half + sizes.m2_via, sizes.m2_width / 2)
    drawing.rect("Metal2", x - m2_half, y - half - sizes.m2_via_end, x + m2_half, y + half + sizes.m2_via_end)


def via2(drawing, x, y):
    """Via2 with a vertical metal2 pad and a horizontal metal3 pad."""
    sizes = Sizes(drawing.kit)
    half = sizes.via2 / 2
    drawing.rect("Via2", x - half, y - half, x + half, y + half)
    m2_half = max(half + sizes.m2_via, sizes.m2_width / 2)
    drawing.rect("Metal2", x - m2_half, y - half - sizes.m2_via_end, x + m2_half, y + half + sizes.m2_via_end)
    m3_half = max(half + sizes.m3_via, sizes.m2_width / 2)
    drawing.rect("Metal3", x - half - sizes.m3_via_end, y - m3_half, x + half + sizes.m3_via_end, y + m3_half)


def tap_strip(drawing, kind, x, y0, y1, pitch):
    """ntap1 or ptap1 strip centred on x, held back from y0 and y1 so that the well and pSD ending there enclose it.

    Contacts sit in the middle of every pitch that the strip covers.
    """
    sizes = Sizes(drawing.kit)
    kit = drawing.kit
    half = sizes.tap_width / 2
    inset = max(kit.rule("NW.e"), kit.rule("pSD.c1"))
    drawing.rect("Activ", x - half, y0 + inset, x + half, y1 - inset)
    count = int(round((y1 - y0) / pitch))
    for index in range(count):
        y = y0 + pitch * (index + 0.5)
        if y - sizes.cont / 2 - sizes.active_cont < y0 + inset - 1e-9 or y + sizes.cont / 2 + sizes.active_cont > y1 - inset + 1e-9:
            continue
        drawing.rect("Cont", x - sizes.cont / 2, y - sizes.cont / 2, x + sizes.cont / 2, y + sizes.cont / 2)
    if kind == "p":
        extra = sizes.psd_active
        drawing.rect("pSD", x - half - extra, y0, x + half + extra, y1)
