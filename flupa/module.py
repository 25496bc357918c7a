"""Two-input NPCPL module: Q = B_i ? A_i : A_j and its complement, each restored by an inverter."""

import math

from .draw import Drawing, LayoutError
from .primitives import (Sizes, contact_places, gate, hwire, mos, pin_stub, poly_contact, poly_stub, via1, vwire,
                         wire_between)
from .template import Frame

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

# metal2 tracks of the cell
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


def edge_margin(rules):
    """Height of a row of poly contacts and via1 above the cell edge, so that each layer keeps half its spacing."""
    return max(
        rules.poly_pad / 2 + rules.poly_space / 2,
        rules.cont / 2 + rules.cont_space / 2,
        rules.wire / 2 + rules.m1_space / 2,
        rules.via1 / 2 + rules.via1_space / 2,
        rules.via1 / 2 + rules.m2_via_end + rules.m2_space / 2,
    )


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


def generate(kit, name, config=None, sizes=None):
    config = config or CONFIGS[name]
    sizes = sizes or SIZES
    frame = Frame(kit)
    rules = Sizes(kit)
    drawing = Drawing(kit, name)
    track = frame.track
    wire_pitch = rules.wire_pitch
    b_i = config["B_i"]
    b_bar = complement(b_i)
    pass_width = sizes["pass"]
    wp, wn = sizes["inverter_p"], sizes["inverter_n"]

    # the inverters share their gates, so the pMOS and nMOS take the larger of their row pitches
    row = max(rules.mos_pitch(wp), rules.mos_pitch(wn))
    strip_row = rules.mos_pitch(pass_width)

    # rows from the bottom; the outer rows keep half of every spacing from the edges, so stacked cells keep it all
    margin = edge_margin(rules)
    y_gate1_pad = frame.up(margin)
    y_out1 = y_gate1_pad + wire_pitch
    y_out2 = y_out1 + 4 * row
    y_gate2_pad = y_out2 + wire_pitch
    y_bbar_pad = y_gate2_pad + wire_pitch
    y_bottom = y_bbar_pad + wire_pitch
    y_top = y_bottom + 4 * strip_row

    left, right = strips(config)
    jumpers = [net for net in (left[0], left[2]) if net in (right[0], right[2]) and net not in ("VDD", "VSS")]
    y_jumpers = [y_top + wire_pitch * (index + 1) for index in range(len(jumpers))]
    highest = max([y_top + rules.active_end + rules.active_space / 2, y_top + margin] + [y + margin for y in y_jumpers])
    rows = math.ceil(round(highest / frame.row_grid, 6))
    height = frame.draw(drawing, rows)
    pin_top = height - rules.m2_space / 2
    pin_bottom = rules.m2_space / 2

    # restoring inverters: Y_N from Q below, Y from Q_N above
    pmos_x = frame.pmos_left
    nmos_x = frame.nmos_left
    for device, w, low, high in (("pMOS", wp, frame.pmos_left, frame.pmos_right),
                                 ("nMOS", wn, frame.nmos_left, frame.nmos_right)):
        room = round(high - low, 6)
        if rules.footprint(w) > room + 1e-9:
            raise LayoutError(f"{name}: inverter {device} W={w:g} um does not fit its region, which leaves {room:g} um")
    prows, gates, pcuts = mos(drawing, "p", pmos_x, y_out1, wp, fingers=2, gates=False, pitch=row)
    nrows, _, ncuts = mos(drawing, "n", nmos_x, y_out1, wn, fingers=2, gates=False, pitch=row)
    for y in gates:
        gate(drawing, pmos_x - rules.endcap, nmos_x + wn + rules.endcap, y)
    pad_x = frame.snap_mid(pmos_x + rules.footprint(wp), nmos_x)
    poly_stub(drawing, pad_x, gates[0], y_gate1_pad)
    poly_stub(drawing, pad_x, gates[1], y_gate2_pad)
    poly_contact(drawing, pad_x, y_gate1_pad)
    poly_contact(drawing, pad_x, y_gate2_pad)
    for index in (0, 2):
        hwire(drawing, pcuts[index][0], ncuts[index][1], prows[index])
    hwire(drawing, 0, pcuts[1][1], prows[1])
    hwire(drawing, ncuts[1][0], frame.pitch, nrows[1])
    outputs = {"Y_N": y_out1, "Y": y_out2}
    for net, y in outputs.items():
        x = track(TRACK[net])
        via1(drawing, x, y)
        pin_stub(drawing, net, x, pin_bottom, y)

    # pass strips with shared gates: B_i above the middle row, its complement below
    left_x, right_x = strip_places(drawing, frame, pass_width)
    srows, sgates, _ = mos(drawing, "n", left_x, y_bottom, pass_width, fingers=2, gates=False)
    mos(drawing, "n", right_x, y_bottom, pass_width, fingers=2, gates=False)
    for y in sgates:
        gate(drawing, left_x - rules.endcap, right_x + pass_width + rules.endcap, y)
    gap_x = track(TRACK["gap"])
    poly_contact(drawing, gap_x, sgates[1], upright=True)
    via1(drawing, gap_x, sgates[1])
    pin_stub(drawing, b_i, gap_x, pin_top, sgates[1])
    poly_stub(drawing, gap_x, sgates[0], y_bbar_pad)
    poly_contact(drawing, gap_x, y_bbar_pad)
    bar_x = track(TRACK["B_bar"])
    wire_between(drawing, gap_x, bar_x, y_bbar_pad)
    via1(drawing, bar_x, y_bbar_pad)
    pin_stub(drawing, b_bar, bar_x, pin_top, y_bbar_pad)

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
            x = track(TRACK[f"{side}_{level}"])
            ends = centres + [x]
            wire_between(drawing, min(ends), max(ends), y)
            via1(drawing, x, y)
            places.setdefault(net, []).append((x, y, level))

    # pass nodes down to the inverter gates
    gate_pads = {"Q": y_gate1_pad, "Q_N": y_gate2_pad}
    for net, y_pad in gate_pads.items():
        (x, y, _), = places[net]
        vwire(drawing, x, y, y_pad)
        via1(drawing, x, y_pad)
        wire_between(drawing, pad_x, x, y_pad)

    # inputs: the top rows run to the pins, the bottom rows join them by jumpers
    for net, y_jump in zip(jumpers, y_jumpers):
        xs = [x for x, _, _ in places[net]]
        wire_between(drawing, min(xs), max(xs), y_jump)
        for x, y, level in places[net]:
            via1(drawing, x, y_jump)
            if level == "bottom":
                vwire(drawing, x, y, y_jump)
    for net in (left[0], right[0]):
        x, y, _ = next(place for place in places[net] if place[2] == "top")
        pin_stub(drawing, net, x, pin_top, y)
    for net in (left[2], right[2]):
        if net not in taps and net not in jumpers:
            raise LayoutError(f"{name}: bottom net {net} reaches no pin")
    return drawing
