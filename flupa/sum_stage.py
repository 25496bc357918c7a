"""Sum stage of the one-stage full adder: two levels of pass devices in series, then the restoring inverters."""

import math

from .column import edge_margin
from .draw import Drawing, LayoutError
from .module import TRACK as MODULE_TRACK, complement, strip_places
from .primitives import (Sizes, contact_places, gate, hwire, mos, pin_stub, poly_contact, poly_stub, via1, vwire,
                         wire_between)
from .template import Frame

NAME = "npx_sum"
INPUTS = ["A", "A_N", "B", "B_N", "CI", "CI_N"]
OUTPUTS = {"S": "A ^ B ^ CI", "S_N": "~(A ^ B ^ CI)"}
SUPPLIES = ["VDD", "VSS"]

# the level width is that of one finger, so a pass device is level times fingers wide
SIZES = {"level": 2.0, "fingers": 2, "inverter_n": 4.0, "inverter_p": 1.0}

# level 1 gives M = B_N ? A : A_N, level 2 gives QS = CI_N ? M : M_N; S_N = inv(QS) and S = inv(QS_N)
LEVELS = (
    {"inputs": ("A", "A_N"), "select": "B_N", "outputs": ("M", "M_N")},
    {"inputs": ("M", "M_N"), "select": "CI_N", "outputs": ("QS", "QS_N")},
)
RESTORED = {"S_N": "QS", "S": "QS_N"}

# metal2 tracks; each level has its inner gates on its gap track and its outer gates tied on another
TRACK = {
    "S_N": 5, "S": 6,
    "levels": (
        {"gap": 10, "tie": 16, "left": {"A": 8, "A_N": 7, "M": 9}, "right": {"A_N": 13, "A": 14, "M_N": 12}},
        {"gap": 11, "tie": 5, "left": {"M": 9, "M_N": 6, "QS": 7}, "right": {"M_N": 12, "M": 15, "QS_N": 13}},
    ),
}
PINS = {"A": 8, "A_N": 7}


def rows_of(level, fingers):
    """Nets of the diffusion rows of the left and right strips, bottom up, and of the gates between them.

    Folded, each strip reads true | out | false | out | true under select, complement, complement, select,
    so the two fingers of each device lie either side of the middle row.
    """
    true, false = level["inputs"]
    out, out_bar = level["outputs"]
    select = level["select"]
    other = complement(select)
    left = [true, out, false, out, true][:2 * fingers + 1]
    right = [false, out_bar, true, out_bar, false][:2 * fingers + 1]
    return left, right, [select, other, other, select][:2 * fingers]


def check_sizes(sizes):
    fingers = sizes.get("fingers")
    if fingers not in (1, 2):
        raise LayoutError(f"{NAME}: a pass device has 1 or 2 fingers, not {fingers!r}")
    for key in ("level", "inverter_n", "inverter_p"):
        if not isinstance(sizes.get(key), (int, float)) or sizes[key] <= 0:
            raise LayoutError(f"{NAME}: no width for {key}")


def generate(kit, sizes=None, name=NAME):
    sizes = sizes or SIZES
    check_sizes(sizes)
    frame = Frame(kit)
    rules = Sizes(kit)
    drawing = Drawing(kit, name)
    track = frame.track
    wire_pitch = rules.wire_pitch
    width, fingers = sizes["level"], sizes["fingers"]
    wp, wn = sizes["inverter_p"], sizes["inverter_n"]
    row = max(rules.mos_pitch(wp), rules.mos_pitch(wn))
    span = 4 * fingers * rules.mos_pitch(width)

    # heights from the bottom: inverters, level 2 and its jumper lanes, level 1 and its jumper lanes
    margin = edge_margin(rules)
    y_gate1_pad = frame.up(margin)
    y_out1 = y_gate1_pad + wire_pitch
    y_out2 = y_out1 + 4 * row
    y_gate2_pad = y_out2 + wire_pitch
    bottom2 = y_gate2_pad + wire_pitch
    top2 = bottom2 + span
    bottom1 = top2 + 3 * wire_pitch
    top1 = bottom1 + span
    bottoms = (bottom1, bottom2)
    lanes = ((top1 + wire_pitch, top1 + 2 * wire_pitch), (top2 + wire_pitch, top2 + 2 * wire_pitch))
    highest = max(top1 + rules.active_end + rules.active_space / 2, lanes[0][-1] + margin)
    height = frame.draw(drawing, math.ceil(round(highest / frame.row_grid, 6)))
    pin_top = height - rules.m2_space / 2
    pin_bottom = rules.m2_space / 2

    # via1 places of each net, by track
    vias = {}

    def place(net, x, y):
        via1(drawing, x, y)
        vias.setdefault(net, {}).setdefault(x, []).append(y)

    inverters(drawing, frame, rules, wn, wp, row, y_out1)
    pad_x = frame.snap_mid(frame.pmos_left + rules.footprint(wp), frame.nmos_left)
    for y, net in ((y_gate1_pad, RESTORED["S_N"]), (y_gate2_pad, RESTORED["S"])):
        poly_contact(drawing, pad_x, y)
        side = "left" if net in TRACK["levels"][1]["left"] else "right"
        x = track(TRACK["levels"][1][side][net])
        place(net, x, y)
        wire_between(drawing, pad_x, x, y)
    for net, y in (("S_N", y_out1), ("S", y_out2)):
        x = track(TRACK[net])
        via1(drawing, x, y)
        pin_stub(drawing, net, x, pin_bottom, y)

    # pass levels, level 1 on top
    for index, level in enumerate(LEVELS):
        layout = TRACK["levels"][index]
        left_x, right_x = strip_pair(drawing, frame, width, layout["gap"])
        left, right, gate_nets = rows_of(level, fingers)
        srows, sgates, _ = mos(drawing, "n", left_x, bottoms[index], width, fingers=len(gate_nets), gates=False)
        mos(drawing, "n", right_x, bottoms[index], width, fingers=len(gate_nets), gates=False)
        gate_line(drawing, frame, rules, layout, left_x, right_x + width, sgates, gate_nets, level["select"], place)
        for nets, x0, side in ((left, left_x, "left"), (right, right_x, "right")):
            centres = [cut + rules.cont / 2 for cut in contact_places(drawing, x0, x0 + width)]
            for y, net in zip(srows, nets):
                x = track(layout[side][net])
                wire_between(drawing, min(centres + [x]), max(centres + [x]), y)
                place(net, x, y)

        # each input of a level that sits on both sides is joined above the level
        for net, y in zip(level["inputs"][::-1], lanes[index]):
            ends = [track(layout["left"][net]), track(layout["right"][net])]
            wire_between(drawing, min(ends), max(ends), y)
            for x in ends:
                place(net, x, y)

    # metal2 down each track, then the input pins
    spans = []
    reach = rules.via1 / 2 + rules.m2_via_end
    for net, places in vias.items():
        for x, ys in places.items():
            low, high = min(ys), max(ys)
            # a short run between two vias is lengthened at both ends to the area rule
            short = frame.up(max(0.0, rules.m2_area / rules.m2_width - (high - low + 2 * reach)) / 2)
            if short > 0:
                low, high = low - reach - short, high + reach + short
            if high > low:
                vwire(drawing, x, low, high)
            spans.append((x, low, high, net))
    for net in INPUTS:
        x = track(pin_track(net))
        pin_stub(drawing, net, x, pin_top, max(vias[net][x]))
        spans.append((x, max(vias[net][x]), pin_top, net))
    for net in ("S_N", "S"):
        spans.append((track(TRACK[net]), pin_bottom, y_out1 if net == "S_N" else y_out2, net))
    check_tracks(drawing, rules, spans)
    return drawing


def pin_track(net):
    """Metal2 track of an input pin: A and A_N on their own, each select rail on its level's gap or tie."""
    if net in PINS:
        return PINS[net]
    for level, layout in zip(LEVELS, TRACK["levels"]):
        if net == level["select"]:
            return layout["tie"]
        if net == complement(level["select"]):
            return layout["gap"]
    raise LayoutError(f"{NAME}: input {net} has no pin track")


def strip_pair(drawing, frame, width, gap):
    """Left edges of a level's two strips either side of its gap track, inside the nMOS region."""
    # the module places strips about track 10; its clearances hold under a shift of whole tracks
    shift = frame.track(gap) - frame.track(MODULE_TRACK["gap"])
    left_x, right_x = (round(x + shift, 6) for x in strip_places(drawing, frame, width))
    if left_x < frame.nmos_left - 1e-9 or right_x + width > frame.nmos_right + 1e-9:
        raise LayoutError(f"{drawing.name}: pass strips W={width:g} um about track {gap} leave the nMOS region "
                          f"({left_x:g} to {right_x + width:g} um)")
    return left_x, right_x


def gate_line(drawing, frame, rules, layout, left_edge, right_edge, gates, nets, select, place):
    """Gates across both strips: the inner ones joined in the gap, the outer ones tied on the tie track."""
    gap_x, tie_x = frame.track(layout["gap"]), frame.track(layout["tie"])
    inner = [y for y, net in zip(gates, nets) if net != select]
    outer = [y for y, net in zip(gates, nets) if net == select]
    low, high = left_edge - rules.endcap, right_edge + rules.endcap

    # the tie's poly pad keeps Gat.b from the ends of the inner gates
    room = (tie_x - rules.poly_pad / 2 - high) if tie_x > gap_x else (low - tie_x - rules.poly_pad / 2)
    if room < rules.poly_space - 1e-9:
        raise LayoutError(f"{drawing.name}: the tie on track {layout['tie']} is {room:g} um from the inner gates, "
                          f"under Gat.b of {rules.poly_space:g} um")
    for y in inner:
        gate(drawing, low, high, y)
    for y in outer:
        gate(drawing, min(low, tie_x), max(high, tie_x), y)

    # inner gates: one pad in the gap; between the two gates of a folded level the poly runs at the pad's
    # width, since a pad alone would leave a notch under Gat.b above and below it
    if len(inner) > 1:
        drawing.rect("GatPoly", gap_x - rules.poly_pad / 2, inner[0], gap_x + rules.poly_pad / 2, inner[-1])
    y_gap = (inner[0] + inner[-1]) / 2
    poly_contact(drawing, gap_x, y_gap, upright=True)
    place(complement(select), gap_x, y_gap)

    # outer gates: a poly line on the tie track, contacted at the lowest
    if len(outer) > 1:
        poly_stub(drawing, tie_x, outer[0], outer[-1])
    poly_contact(drawing, tie_x, outer[0], upright=True)
    place(select, tie_x, outer[0])


def inverters(drawing, frame, rules, wn, wp, row, y0):
    """Both restoring inverters, as in the module: S_N on the lower row, S on the upper, supplies between."""
    for device, w, low, high in (("pMOS", wp, frame.pmos_left, frame.pmos_right),
                                 ("nMOS", wn, frame.nmos_left, frame.nmos_right)):
        room = round(high - low, 6)
        if rules.footprint(w) > room + 1e-9:
            raise LayoutError(f"{drawing.name}: inverter {device} W={w:g} um does not fit its region, which leaves {room:g} um")
    pmos_x, nmos_x = frame.pmos_left, frame.nmos_left
    prows, gates, pcuts = mos(drawing, "p", pmos_x, y0, wp, fingers=2, gates=False, pitch=row)
    nrows, _, ncuts = mos(drawing, "n", nmos_x, y0, wn, fingers=2, gates=False, pitch=row)
    for y in gates:
        gate(drawing, pmos_x - rules.endcap, nmos_x + wn + rules.endcap, y)
    pad_x = frame.snap_mid(pmos_x + rules.footprint(wp), nmos_x)
    pads = (y0 - rules.wire_pitch, y0 + 4 * row + rules.wire_pitch)
    for y_gate, y_pad in zip(gates, pads):
        poly_stub(drawing, pad_x, y_gate, y_pad)
    for index in (0, 2):
        hwire(drawing, pcuts[index][0], ncuts[index][1], prows[index])
    hwire(drawing, 0, pcuts[1][1], prows[1])
    hwire(drawing, ncuts[1][0], frame.pitch, nrows[1])


def check_tracks(drawing, rules, spans):
    """Two nets that share a metal2 track keep Mn.b between their via pads."""
    reach = rules.via1 / 2 + rules.m2_via_end
    by_track = {}
    for x, low, high, net in spans:
        by_track.setdefault(round(x, 6), []).append((low - reach, high + reach, net))
    for x, pieces in by_track.items():
        pieces.sort()
        for (_, first_top, first), (second_bottom, _, second) in zip(pieces, pieces[1:]):
            if first != second and second_bottom - first_top < rules.m2_space - 1e-9:
                raise LayoutError(f"{drawing.name}: {first} and {second} meet on the metal2 track at x = {x:g} um")


def schematic(kit, sizes=None, name=NAME):
    """The stage's schematic at the given sizes, written from its levels and inverters."""
    sizes = sizes or SIZES
    check_sizes(sizes)
    length = Sizes(kit).length
    pass_size = f"w={sizes['level']:g}u l={length:g}u ng=1 m={sizes['fingers']}"
    lines = [f"* {name}: S = A ^ B ^ CI in one stage, two pass devices in series",
             f".subckt {name} {' '.join(INPUTS + list(OUTPUTS) + SUPPLIES)}"]
    for number, level in enumerate(LEVELS, 1):
        true, false = level["inputs"]
        out, out_bar = level["outputs"]
        select = level["select"]
        other = complement(select)
        lines.append(f"* level {number}: {out} = {select} ? {true} : {false}")
        devices = ((out, select, true), (out, other, false), (out_bar, select, false), (out_bar, other, true))
        for index, (drain, gate_net, source) in enumerate(devices, 1):
            lines.append(f"XML{number}{index} {drain} {gate_net} {source} VSS sg13_lv_nmos {pass_size}")
    lines.append("* restoring inverters")
    for index, (output, node) in enumerate(RESTORED.items(), 1):
        lines.append(f"XMN{index} {output} {node} VSS VSS sg13_lv_nmos w={sizes['inverter_n']:g}u l={length:g}u ng=1 m=1")
        lines.append(f"XMP{index} {output} {node} VDD VDD sg13_lv_pmos w={sizes['inverter_p']:g}u l={length:g}u ng=1 m=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
