import math

from .draw import LayoutError
from .primitives import Sizes, tap_strip

TRACKS = 20
# operand and result buses on Metal2 that pass over every cell
RESERVED_TRACKS = (1, 2, 3, 17, 18, 19)
CELL_TRACKS = tuple(track for track in range(1, TRACKS) if track not in RESERVED_TRACKS)
RAIL_WIDTH = 0.38
STRAP_WIDTH = 0.30
# widest pMOS band that every cell leaves room for, from the VDD edge
PMOS_BAND = 1.10


class Frame:
    """The bit column: VDD at x = 0 and VSS at x = pitch, both Metal1 rails centred on the edges."""

    def __init__(self, kit):
        self.kit = kit
        sizes = Sizes(kit)
        self.sizes = sizes
        self.track_pitch = kit.pitch("Metal2")
        self.row_grid = kit.pitch("Metal1")
        self.pitch = round(TRACKS * self.track_pitch, 6)
        # a bus may drop a via1 on the reserved track next to either rail
        self.bus_tracks = (min(RESERVED_TRACKS), max(RESERVED_TRACKS))
        self.pad_half = sizes.via1 / 2 + sizes.m1_via

        # pMOS band: the metal1 over its contacts keeps M1.b from a via1 pad on the first bus track
        self.metal_left = self.track(self.bus_tracks[0]) + self.pad_half + sizes.m1_space
        self.pmos_left = self.up(self.metal_left + sizes.wire_end - sizes.active_cont)
        self.pmos_right = self.up(self.pmos_left + PMOS_BAND)
        gate_enclosure = kit.rule("pSD.i")
        self.psd_left = self.down(self.pmos_left - gate_enclosure)
        self.psd_right = self.up(self.pmos_right + gate_enclosure)
        self.nwell_right = self.up(max(self.pmos_right + kit.rule("NW.c"), self.psd_right))
        self.nmos_left = self.up(max(self.nwell_right + kit.rule("NW.d"), self.psd_right + kit.rule("pSD.j")))
        tie_half = sizes.tap_width / 2
        self.nwell_left = self.down(-tie_half - kit.rule("NW.e"))

        # nMOS region: the same clearance from a pad on the last bus track, and off the ptap1 implant
        self.metal_right = self.track(self.bus_tracks[1]) - self.pad_half - sizes.m1_space
        ptap_psd = tie_half + sizes.psd_active
        self.nmos_right = self.down(min(self.metal_right - sizes.wire_end + sizes.active_cont,
                                        self.pitch - ptap_psd - max(kit.rule("pSD.d"), kit.rule("pSD.j"))))

        self.check()

    def up(self, value):
        grid = self.kit.grid
        return round(math.ceil(round(value / grid, 6)) * grid, 6)

    def down(self, value):
        grid = self.kit.grid
        return round(math.floor(round(value / grid, 6)) * grid, 6)

    def snap_mid(self, a, b):
        return round(round((a + b) / 2 / self.kit.grid) * self.kit.grid, 6)

    def track(self, index):
        return round(index * self.track_pitch, 6)

    def height(self, rows):
        return round(rows * self.row_grid, 6)

    def check(self):
        sizes = self.sizes
        rail_half = RAIL_WIDTH / 2
        bus = self.bus_tracks[0]
        if self.track(bus) - self.pad_half - rail_half < sizes.m1_space - 1e-9:
            raise LayoutError(f"rail too wide for a via1 on track {bus}: a {RAIL_WIDTH} um rail is closer than M1.b to its pad")
        if self.track(bus) - sizes.m2_width / 2 - STRAP_WIDTH / 2 < sizes.m2_space - 1e-9:
            raise LayoutError(f"strap too wide for a bus on track {bus}: a {STRAP_WIDTH} um strap is closer than Mn.b to it")
        if self.psd_left < sizes.tap_width / 2 + self.kit.rule("pSD.d1") - 1e-9:
            raise LayoutError(f"pSD edge too close to the ntap1 strip: pSD.i of {self.kit.rule('pSD.i'):g} um puts it at "
                              f"x = {self.psd_left:g} um, within pSD.d1 of the strip")

    def draw(self, drawing, rows):
        """Rails, straps, taps, well and implants for a cell of the given height in Metal1 pitches."""
        height = self.height(rows)
        drawing.width, drawing.height = self.pitch, height
        rail_half = RAIL_WIDTH / 2
        strap_half = STRAP_WIDTH / 2

        # wells and implants
        drawing.rect("NWell", self.nwell_left, 0, self.nwell_right, height)
        drawing.rect("pSD", self.psd_left, 0, self.psd_right, height)

        # taps
        tap_strip(drawing, "n", 0, 0, height, self.row_grid)
        tap_strip(drawing, "p", self.pitch, 0, height, self.row_grid)

        # rails and straps
        for net, x in (("VDD", 0), ("VSS", self.pitch)):
            drawing.pin("Metal1", net, x - rail_half, 0, x + rail_half, height)
            drawing.pin("Metal2", net, x - strap_half, 0, x + strap_half, height)
            for index in range(rows):
                self.rail_via(drawing, x, self.row_grid * (index + 0.5))
        return height

    def rail_via(self, drawing, x, y):
        half = self.sizes.via1 / 2
        drawing.rect("Via1", x - half, y - half, x + half, y + half)
