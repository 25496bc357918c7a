"""Two-input NPCPL module: Q = B_i ? A_i : A_j and its complement, each restored by an inverter."""

from .column import Column, edge_margin
from .draw import Drawing, LayoutError
from .primitives import Sizes, contact_places, gate, hwire, mos, poly_contact, poly_stub, via1, vwire, wire_between
from .template import CELL_TRACKS, Frame

CONFIGS = {
    "npx_and2": {"A_i": "A", "A_j": "VSS", "B_i": "B"},
    "npx_or2": {"A_i": "A", "A_j": "VDD", "B_i": "B_N"},
    "npx_xor2": {"A_i": "A", "A_j": "A_N", "B_i": "B_N"},
}

# widths in um, chosen by flupa size (doc/study.rst); every length is the kit's minimum
SIZES = {
    "pass": 2.00,
    "inverter_n": 4.00,
    "inverter_p": 1.00,
}

# metal2 tracks of a stage
TRACK = {
    "Y_N": 5, "Y": 6, "B_bar": 5,
    "left_top": 8, "left_mid": 7, "left_bottom": 6,
    "gap": 10,
    "right_top": 12, "right_mid": 13, "right_bottom": 14,
    "left_strip": 9, "right_strip": 11,
}


def complement(net):
    pairs = {"VDD": "VSS", "VSS": "VDD"}
    if net in pairs:
        return pairs[net]
    return net[:-2] if net.endswith("_N") else net + "_N"


def strips(config):
    """The two pass strips as (top, middle, bottom) nets, left strip first.

    A strip tied to VDD goes on the VDD side and one tied to VSS on the VSS side, so that
    both ties reach their rails in Metal1 without crossing.
    """
    true_strip = (config["A_i"], "Q", config["A_j"])
    false_strip = (complement(config["A_i"]), "Q_N", complement(config["A_j"]))
    if true_strip[2] == "VSS":
        return false_strip, true_strip
    return true_strip, false_strip


def strip_places(drawing, frame, width):
    """Left edges of the left and right pass strips, which sit either side of the B_i gap.

    A strip stays centred on its track while it clears the gap's poly contact, contact and metal1, and
    otherwise moves outward just far enough.
    """
    rules = frame.sizes
    gap = frame.track(TRACK["gap"])

    # clearances from the gap's centre line
    active_clear = max(rules.poly_pad / 2 + rules.gate_active, rules.cont / 2 + rules.poly_cont_active)
    cut_clear = rules.cont / 2 + rules.cont_space
    gap_metal = max(rules.via1 / 2 + rules.wire_end, rules.wire / 2)
    centre_clear = gap_metal + rules.m1_space + rules.via1 / 2 + rules.wire_end

    # outer limits: the nMOS region, and on the right the metal1 of an end contact kept clear of a bus via1
    outer = {
        "left": frame.nmos_left,
        "right": min(frame.nmos_right, frame.metal_right - rules.via1 / 2 - rules.wire_end
                     + rules.cont / 2 + rules.active_cont),
    }

    places = []
    for side, outward in (("left", -1), ("right", 1)):
        x = frame.down(frame.track(TRACK[f"{side}_strip"]) - width / 2)
        while True:
            cuts = contact_places(drawing, x, x + width)
            if side == "left":
                edge, cut, centre = x + width, cuts[-1] + rules.cont, cuts[-1] + rules.cont / 2
            else:
                edge, cut, centre = x, cuts[0], cuts[0] + rules.cont / 2
            shortfall = max(active_clear - outward * (edge - gap), cut_clear - outward * (cut - gap),
                            centre_clear - outward * (centre - gap))
            if shortfall <= 1e-9:
                break
            x = round(x + outward * max(frame.up(shortfall), rules.grid), 6)
        room = round(edge - outer[side] if side == "left" else outer[side] - edge, 6)
        if width > room + 1e-9:
            raise LayoutError(f"{drawing.name}: pass strip W={width:g} um does not fit {side} of the B_i gap, "
                              f"which leaves {room:g} um")
        places.append(x)
    return places


class Stage:
    """One two-input module, Q = B_i ? A_i : A_j and Q_N from the complements, each restored by an inverter.

    It is drawn once from y = 0 without pins. Every via of an outside net is a terminal on its track, and
    every Metal2 shape is kept with its net, so a column can tell which heights of a track are free.
    The output pair is (Y, Y_N): Y is restored from Q_N and so follows Q.
    """

    def __init__(self, kit, name, config, outputs=("Y", "Y_N"), sizes=None, cell=None):
        self.config = dict(config)
        self._start(kit, name, outputs, cell)
        self.nodes = (f"Q{self.outputs[0]}", f"Q{self.outputs[1]}")
        self.height = self._draw(sizes or SIZES)
        self._join()

    def _start(self, kit, name, outputs, cell):
        self.kit = kit
        self.name = name
        self.outputs = tuple(outputs)
        self.frame = Frame(kit)
        self.rules = Sizes(kit)
        self.drawing = Drawing(kit, f"{cell}: stage {name}" if cell else name)
        self.vias = {}
        self.entries = {}
        self.metal2 = []

    @property
    def inputs(self):
        return [net for net in self.entries if net not in self.outputs]

    def _via(self, net, track, y, entry=False):
        y = round(y, 6)
        via1(self.drawing, self.frame.track(track), y)
        self.vias.setdefault(net, []).append((track, y))
        if entry:
            self.entries.setdefault(net, (track, y))

    def _draw(self, sizes):
        frame, rules, drawing = self.frame, self.rules, self.drawing
        config = self.config
        title = drawing.name
        track = frame.track
        wire_pitch = rules.wire_pitch
        b_i = config["B_i"]
        b_bar = complement(b_i)
        pass_width = sizes["pass"]
        wp, wn = sizes["inverter_p"], sizes["inverter_n"]
        left, right = strips(config)
        node = dict(zip(("Q", "Q_N"), self.nodes))
        left, right = [tuple(node.get(net, net) for net in strip) for strip in (left, right)]
        data = {left[0], left[2], right[0], right[2]} - {"VDD", "VSS"}
        for net in (b_i, b_bar):
            if net in data or net in ("VDD", "VSS"):
                raise LayoutError(f"{title}: gate net {net} is also a pass input or a supply")
        for net in self.outputs:
            if net in data or net in (b_i, b_bar):
                raise LayoutError(f"{title}: output {net} is also an input")

        # the inverters share their gates, so the pMOS and nMOS take the larger of their row pitches
        row = max(rules.mos_pitch(wp), rules.mos_pitch(wn))
        strip_row = rules.mos_pitch(pass_width)

        # rows from the bottom; the outer rows keep half of every spacing from the edges, so stacked parts keep it all
        margin = edge_margin(rules)
        y_gate1_pad = frame.up(margin)
        y_out1 = y_gate1_pad + wire_pitch
        y_out2 = y_out1 + 4 * row
        y_gate2_pad = y_out2 + wire_pitch
        y_bbar_pad = y_gate2_pad + wire_pitch
        y_bottom = y_bbar_pad + wire_pitch
        y_top = y_bottom + 4 * strip_row

        jumpers = [net for net in (left[0], left[2]) if net in (right[0], right[2]) and net not in ("VDD", "VSS")]
        y_jumpers = [y_top + wire_pitch * (index + 1) for index in range(len(jumpers))]
        height = max([y_top + rules.active_end + rules.active_space / 2, y_top + margin] + [y + margin for y in y_jumpers])

        # restoring inverters: Y_N from Q below, Y from Q_N above
        pad_x = self._inverters(wp, wn, row, y_out1, (y_gate1_pad, y_gate2_pad), (TRACK["Y"], TRACK["Y_N"]))

        # pass strips with shared gates: B_i above the middle row, its complement below
        left_x, right_x = strip_places(drawing, frame, pass_width)
        srows, sgates, _ = mos(drawing, "n", left_x, y_bottom, pass_width, fingers=2, gates=False)
        mos(drawing, "n", right_x, y_bottom, pass_width, fingers=2, gates=False)
        for y in sgates:
            gate(drawing, left_x - rules.endcap, right_x + pass_width + rules.endcap, y)
        gap_x = track(TRACK["gap"])
        poly_contact(drawing, gap_x, sgates[1], upright=True)
        self._via(b_i, TRACK["gap"], sgates[1], entry=True)
        poly_stub(drawing, gap_x, sgates[0], y_bbar_pad)
        poly_contact(drawing, gap_x, y_bbar_pad)
        wire_between(drawing, gap_x, track(TRACK["B_bar"]), y_bbar_pad)
        self._via(b_bar, TRACK["B_bar"], y_bbar_pad, entry=True)

        # strip rows out to their tracks or rails, with metal1 over every contact
        levels = {"top": srows[2], "mid": srows[1], "bottom": srows[0]}
        taps = {"VDD": 0.0, "VSS": frame.pitch}
        places = {}
        for side, nets, x0 in (("left", left, left_x), ("right", right, right_x)):
            centres = [cut + rules.cont / 2 for cut in contact_places(drawing, x0, x0 + pass_width)]
            for level, net in zip(("top", "mid", "bottom"), nets):
                y = levels[level]
                if net in taps:
                    ends = centres + [taps[net]]
                    wire_between(drawing, min(ends), max(ends), y)
                    continue
                index = TRACK[f"{side}_{level}"]
                x = track(index)
                ends = centres + [x]
                wire_between(drawing, min(ends), max(ends), y)
                self._via(net, index, y, entry=level == "top")
                places.setdefault(net, []).append((index, y, level))

        # pass nodes down to the inverter gates
        gate_pads = {node["Q"]: y_gate1_pad, node["Q_N"]: y_gate2_pad}
        for net, y_pad in gate_pads.items():
            (index, _, _), = places[net]
            self._via(net, index, y_pad)
            wire_between(drawing, pad_x, track(index), y_pad)

        # a bottom net on the other strip's top row joins it by a jumper; any other is a terminal of its own
        for net, y_jump in zip(jumpers, y_jumpers):
            xs = [track(index) for index, _, _ in places[net]]
            wire_between(drawing, min(xs), max(xs), y_jump)
            for index, _, _ in places[net]:
                self._via(net, index, y_jump)
        for net in (left[2], right[2]):
            if net in places:
                self.entries.setdefault(net, self.vias[net][0])
        return round(height, 6)

    def _inverters(self, wp, wn, row, y_out1, pads, tracks):
        """The restoring inverter pair with its gate pads at the two heights of pads; returns the pads' x.

        Y_N comes from the lower gate on the row at y_out1 and Y from the upper gate four row pitches
        higher, each with its via on its own track of tracks (Y first).
        """
        frame, rules, drawing = self.frame, self.rules, self.drawing
        title = drawing.name
        pmos_x = frame.pmos_left
        nmos_x = frame.nmos_left
        for device, w, low, high in (("pMOS", wp, frame.pmos_left, frame.pmos_right),
                                     ("nMOS", wn, frame.nmos_left, frame.nmos_right)):
            room = round(high - low, 6)
            if rules.footprint(w) > room + 1e-9:
                raise LayoutError(f"{title}: inverter {device} W={w:g} um does not fit its region, which leaves {room:g} um")
        prows, gates, pcuts = mos(drawing, "p", pmos_x, y_out1, wp, fingers=2, gates=False, pitch=row)
        nrows, _, ncuts = mos(drawing, "n", nmos_x, y_out1, wn, fingers=2, gates=False, pitch=row)
        for y in gates:
            gate(drawing, pmos_x - rules.endcap, nmos_x + wn + rules.endcap, y)
        pad_x = frame.snap_mid(pmos_x + rules.footprint(wp), nmos_x)
        for y_gate, y_pad in zip(gates, pads):
            poly_stub(drawing, pad_x, y_gate, y_pad)
            poly_contact(drawing, pad_x, y_pad)

        # output rows reach their tracks, which may lie past the nMOS contacts
        places = {0: tracks[1], 2: tracks[0]}
        for index, track in places.items():
            x = frame.track(track)
            hwire(drawing, min(pcuts[index][0], x), max(ncuts[index][1], x), prows[index])
        hwire(drawing, 0, pcuts[1][1], prows[1])
        hwire(drawing, ncuts[1][0], frame.pitch, nrows[1])
        self._via(self.outputs[1], tracks[1], prows[0], entry=True)
        self._via(self.outputs[0], tracks[0], prows[2], entry=True)
        return pad_x

    def _join(self):
        """Metal2 between the vias of one net on one track, kept with every via pad as the stage's Metal2."""
        rules = self.rules
        pad = rules.via1 / 2 + rules.m2_via_end
        for net, vias in self.vias.items():
            tracks = {}
            for index, y in vias:
                tracks.setdefault(index, []).append(y)
            for index, ys in tracks.items():
                if len(ys) > 1:
                    vwire(self.drawing, self.frame.track(index), min(ys), max(ys))
                self.metal2.append((net, index, round(min(ys) - pad, 6), round(max(ys) + pad, 6)))

    def terminals(self, net):
        """Every via of an outside net as (track, y); all of them are joined inside the stage."""
        if net not in self.entries:
            raise LayoutError(f"{self.drawing.name}: no terminal {net} (terminals: {', '.join(self.entries)})")
        return list(self.vias[net])

    def terminal(self, net):
        """The via where a net meets the stage: its strip row, its gate contact or its inverter."""
        self.terminals(net)
        return self.entries[net]

    def occupied(self, index):
        """Metal2 on a track as (net, y0, y1), lowest first."""
        return sorted(((net, y0, y1) for net, track, y0, y1 in self.metal2 if track == index), key=lambda item: item[1])

    def free(self, index):
        """Heights of a track where another net's Metal2 can pass, keeping Mn.b from the stage's own."""
        space = self.rules.m2_space
        spans, low = [], 0.0
        for _, y0, y1 in self.occupied(index):
            if y0 - space > low + 1e-9:
                spans.append((low, round(y0 - space, 6)))
            low = max(low, round(y1 + space, 6))
        if self.height > low + 1e-9:
            spans.append((low, self.height))
        return spans

    def reach(self, net, index):
        """The edges of the stage that a via of the net on this track reaches along the track, past no other net."""
        own = [(y0, y1) for name, track, y0, y1 in self.metal2 if name == net and track == index]
        if not own:
            raise LayoutError(f"{self.drawing.name}: net {net} has no terminal on track {index}")
        low, high = own[0]
        others = [(y0, y1) for name, y0, y1 in self.occupied(index) if name != net]
        edges = set()
        if all(y1 < low for _, y1 in others):
            edges.add("top")
        if all(y0 > high for y0, _ in others):
            edges.add("bottom")
        return edges


class Buffer(Stage):
    """The restoring inverter pair of a stage without its pass strips, fed straight from an input pair.

    With inputs (A, A_N) and outputs (AB, AB_N), AB = inv(A_N) and AB_N = inv(A), so AB follows A. A is on
    the lower gate pad and AB_N on the row above it, A_N on the upper pad and AB on the row below it.
    tracks gives the track of each of the four nets, and the outputs default to those of Stage.
    """

    def __init__(self, kit, name, inputs, outputs, tracks, sizes=None, cell=None):
        self._start(kit, name, outputs, cell)
        self.pair = tuple(inputs)
        nets = self.pair + self.outputs
        if len(set(nets)) != 4 or any(net in ("VDD", "VSS") for net in nets):
            raise LayoutError(f"{self.drawing.name}: inputs {', '.join(self.pair)} and outputs "
                              f"{', '.join(self.outputs)} must be four nets and no supply")
        self.tracks = {self.outputs[0]: TRACK["Y"], self.outputs[1]: TRACK["Y_N"], **tracks}
        for net in nets:
            if net not in self.tracks:
                raise LayoutError(f"{self.drawing.name}: no track for {net}")
            if self.tracks[net] not in CELL_TRACKS:
                raise LayoutError(f"{self.drawing.name}: {net} on track {self.tracks[net]}, outside the cell tracks "
                                  f"{CELL_TRACKS[0]} to {CELL_TRACKS[-1]}")
        self.height = self._draw(sizes or SIZES)
        self._join()
        self._check_spacing()

    def _draw(self, sizes):
        frame, rules = self.frame, self.rules
        wp, wn = sizes["inverter_p"], sizes["inverter_n"]
        row = max(rules.mos_pitch(wp), rules.mos_pitch(wn))
        margin = edge_margin(rules)
        y_low_pad = frame.up(margin)
        y_out1 = y_low_pad + rules.wire_pitch
        y_high_pad = y_out1 + 4 * row + rules.wire_pitch

        tracks = self.tracks
        pad_x = self._inverters(wp, wn, row, y_out1, (y_low_pad, y_high_pad),
                                (tracks[self.outputs[0]], tracks[self.outputs[1]]))

        # gate pads out to the input tracks
        for net, y_pad in zip(self.pair, (y_low_pad, y_high_pad)):
            wire_between(self.drawing, pad_x, frame.track(tracks[net]), y_pad)
            self._via(net, tracks[net], y_pad, entry=True)
        return round(max(y_high_pad + margin, y_out1 + 4 * row + rules.active_end + rules.active_space / 2), 6)

    def _check_spacing(self):
        """Refuse two nets whose vias on one track come closer than Mn.b."""
        space = self.rules.m2_space
        for index in set(track for _, track, _, _ in self.metal2):
            found = self.occupied(index)
            for (net, _, y1), (other, y0, _) in zip(found, found[1:]):
                if y0 < y1 + space - 1e-9:
                    raise LayoutError(f"{self.drawing.name}: {net} and {other} on track {index} come closer than Mn.b")


def generate(kit, name, config=None, sizes=None):
    """A module cell: one stage with its inputs at the top edge and Y, Y_N at the bottom edge."""
    stage = Stage(kit, name, config or CONFIGS[name], sizes=sizes)
    column = Column(kit, name)
    column.add(stage)
    column.pins(top={net: stage.terminal(net)[0] for net in stage.inputs},
                bottom={net: stage.terminal(net)[0] for net in stage.outputs})
    return column.draw()
