import klayout.db as kdb
import pytest

from flupa import adders, module
from flupa.column import Column, Jog, Point
from flupa.draw import LayoutError
from flupa.library import CELLS
from flupa.template import Frame

XOR = {"A_i": "A", "A_j": "A_N", "B_i": "B_N"}
XOR_PINS = {"A": 8, "A_N": 12, "B": 5, "B_N": 10}


def xor_column(kit, top=None, bottom=None, jogs=()):
    """npx_xor2 as a column, with any extra pins and jogs below its stage."""
    column = Column(kit, "probe")
    column.add(module.Stage(kit, "X", XOR, cell="probe"))
    column.pins(top=dict(XOR_PINS, **(top or {})), bottom=dict({"Y": 6, "Y_N": 5}, **(bottom or {})))
    for net, start, end in jogs:
        column.jog(net, start, end)
    return column


def edge_of(drawing, net):
    for name, layer, (_, y0, _, y1) in drawing.pins:
        if name == net and layer == "Metal2":
            if y0 == pytest.approx(0.105):
                return "bottom"
            if y1 == pytest.approx(drawing.height - 0.105):
                return "top"
    return None


def test_stage_leaves_its_tracks_free(kit):
    stage = module.Stage(kit, "X", XOR)
    for index in (4, 9, 11, 15, 16):
        assert stage.free(index) == [(0.0, stage.height)], index
    # the top strip's via and the jumper above it: 3.785 to 4.485 on track 8, free below with Mn.b to spare
    assert stage.free(8) == [(0.0, pytest.approx(3.575)), (pytest.approx(4.695), stage.height)]
    assert stage.reach("A", 8) == {"top", "bottom"}
    assert stage.reach("A", 14) == {"top", "bottom"}
    assert stage.reach("A_N", 6) == {"top"}
    assert stage.reach("B", 5) == {"top"}
    assert stage.reach("Y_N", 5) == {"bottom"}
    with pytest.raises(LayoutError, match="net A has no terminal on track 9"):
        stage.reach("A", 9)


def test_missing_stage_terminal(kit):
    stage = module.Stage(kit, "X", XOR)
    with pytest.raises(LayoutError, match=r"X: no terminal CI \(terminals: Y_N, Y, B_N, B, A, A_N\)"):
        stage.terminal("CI")


BUFFER_TRACKS = {"A_N": 12, "A": 14, "AB_N": 6, "AB": 14}


def buffer(kit, tracks=BUFFER_TRACKS, sizes=None, inputs=("A_N", "A"), outputs=("AB_N", "AB")):
    return module.Buffer(kit, "B", inputs, outputs, tracks, sizes=sizes)


def test_buffer_terminals_and_free_tracks(kit):
    stage = buffer(kit)
    assert stage.height == pytest.approx(2.34)
    assert stage.inputs == ["A_N", "A"]
    # AB_N = inv(A) on the upper row from the upper pad, AB = inv(A_N) on the lower row from the lower pad
    assert stage.terminal("A_N") == (12, pytest.approx(0.25))
    assert stage.terminal("AB") == (14, pytest.approx(0.66))
    assert stage.terminal("AB_N") == (6, pytest.approx(1.68))
    assert stage.terminal("A") == (14, pytest.approx(2.09))
    for index in (4, 5, 8, 9, 10, 11, 15, 16):
        assert stage.free(index) == [(0.0, stage.height)], index
    assert stage.reach("A", 14) == {"top"}
    assert stage.reach("AB", 14) == {"bottom"}
    assert stage.reach("A_N", 12) == {"top", "bottom"}
    assert stage.reach("AB_N", 6) == {"top", "bottom"}
    # the outputs default to the tracks of a stage's Y and Y_N
    plain = buffer(kit, tracks={"A_N": 12, "A": 14})
    assert plain.terminal("AB_N") == (6, pytest.approx(1.68))
    assert plain.terminal("AB") == (5, pytest.approx(0.66))


def test_buffer_tracks_closer_than_mn_b(kit):
    # the lower pad and the lower row are 0.41 apart, so their via pads leave 0.12 of Mn.b's 0.21
    with pytest.raises(LayoutError, match="B: A_N and AB on track 14 come closer than Mn.b"):
        buffer(kit, tracks=dict(BUFFER_TRACKS, A_N=14))
    with pytest.raises(LayoutError, match="B: AB_N and A on track 6 come closer than Mn.b"):
        buffer(kit, tracks=dict(BUFFER_TRACKS, A=6))
    # the lower pad and the upper row are far enough apart to share a track
    assert buffer(kit, tracks=dict(BUFFER_TRACKS, A_N=6)).terminal("A_N") == (6, pytest.approx(0.25))


@pytest.mark.parametrize("tracks, message", [
    ({"A_N": 12}, "B: no track for A"),
    (dict(BUFFER_TRACKS, A=17), "B: A on track 17, outside the cell tracks 4 to 16"),
    (dict(BUFFER_TRACKS, AB=3), "B: AB on track 3, outside the cell tracks 4 to 16"),
])
def test_buffer_track_missing_or_outside(kit, tracks, message):
    with pytest.raises(LayoutError, match=message):
        buffer(kit, tracks=tracks)


@pytest.mark.parametrize("inputs, outputs", [
    (("A", "A"), ("AB_N", "AB")),
    (("A_N", "A"), ("A", "AB")),
    (("A_N", "VDD"), ("AB_N", "AB")),
])
def test_buffer_nets_repeated_or_supplies(kit, inputs, outputs):
    with pytest.raises(LayoutError, match="must be four nets and no supply"):
        buffer(kit, tracks={"A_N": 12, "A": 14, "VDD": 14}, inputs=inputs, outputs=outputs)


def test_buffer_inverters_at_their_limits(kit):
    buffer(kit, sizes=dict(module.SIZES, inverter_n=6.39))
    with pytest.raises(LayoutError, match="B: inverter nMOS W=6.395 um does not fit its region"):
        buffer(kit, sizes=dict(module.SIZES, inverter_n=6.395))


def test_module_through_the_column_keeps_its_pins(kit, drawings):
    drawing = xor_column(kit).draw()
    assert sorted(drawing.pins) == sorted(pin for pin in drawings["npx_xor2"].pins)


def test_run_across_another_net_is_refused(kit):
    # track 7 carries the pass node of the stage over most of its height
    with pytest.raises(LayoutError, match="probe: net Z on track 7 would cross QY in stage X"):
        xor_column(kit, top={"Z": 7}, bottom={"Z": 7}).draw()
    # track 9 is free, so the same net passes
    drawing = xor_column(kit, top={"Z": 9}, bottom={"Z": 9}).draw()
    assert edge_of(drawing, "Z") in ("top", "bottom")


def test_run_keeps_exactly_mn_b(kit):
    column = Column(kit, "probe")
    pad = 0.145
    points = [Point("Z", 9, 1.0, pad, "here", ("jog", 0, 0)), Point("Z", 9, 3.0, pad, "there", ("jog", 0, 1))]
    # the segment spans 0.855 to 3.145; Mn.b is 0.21
    clear = {9: [("W", 3.355, 4.0, "stage W")]}
    assert column._wire("Z", points, clear) == [("Z", 9, 0.855, 3.145, (1.0, 3.0))]
    close = {9: [("W", 3.35, 4.0, "stage W")]}
    with pytest.raises(LayoutError, match="net Z on track 9 would cross W in stage W"):
        column._wire("Z", points, close)
    below = {9: [("W", 0.0, 0.645, "stage W")]}
    assert len(column._wire("Z", points, below)) == 1
    with pytest.raises(LayoutError, match="would cross W"):
        column._wire("Z", points, {9: [("W", 0.0, 0.65, "stage W")]})


@pytest.mark.parametrize("top, message", [
    ({"Z": 3}, "probe: net Z on track 3, outside the cell tracks 4 to 16"),
    ({"Z": 17}, "probe: net Z on track 17, outside the cell tracks 4 to 16"),
])
def test_track_outside_the_cell_tracks(kit, top, message):
    with pytest.raises(LayoutError, match=message):
        xor_column(kit, top=top)


def test_cell_tracks_at_both_ends(kit):
    drawing = xor_column(kit, top={"Z": 4, "W": 16}, bottom={"Z": 4, "W": 16}).draw()
    assert edge_of(drawing, "Z") and edge_of(drawing, "W")


def test_jog_outside_the_cell_tracks_or_to_itself(kit):
    with pytest.raises(LayoutError, match="net Y on track 17, outside"):
        xor_column(kit, jogs=[("Y", 6, 17)])
    with pytest.raises(LayoutError, match="jog of Y from track 6 to itself"):
        xor_column(kit, jogs=[("Y", 6, 6)])


def test_jog_that_joins_two_nets(kit):
    # Y jogs onto track 9 below the stage, where Z runs from the top edge to the bottom edge
    column = xor_column(kit, top={"Z": 9}, bottom={"Z": 9, "Y": 11}, jogs=[("Y", 6, 9)])
    with pytest.raises(LayoutError, match="net Z on track 9 would cross Y in the band below stage X"):
        column.draw()


def test_jog_that_meets_nothing(kit):
    with pytest.raises(LayoutError, match="jog of Y in the band below stage X meets nothing on track 11"):
        xor_column(kit, jogs=[("Y", 6, 11)]).draw()


def test_pin_on_the_wrong_track(kit):
    pins = dict(XOR_PINS, B=7)
    column = Column(kit, "probe")
    column.add(module.Stage(kit, "X", XOR, cell="probe"))
    column.pins(top=pins, bottom={"Y": 6, "Y_N": 5})
    with pytest.raises(LayoutError, match="net B at the top edge on track 7 is not wired to stage X on track 5"):
        column.draw()


def test_stage_input_without_a_pin(kit):
    column = Column(kit, "probe")
    column.add(module.Stage(kit, "X", XOR, cell="probe"))
    column.pins(top={"A": 8, "A_N": 12, "B": 5}, bottom={"Y": 6, "Y_N": 5})
    with pytest.raises(LayoutError, match="probe: net B_N of stage X reaches no pin and no other stage"):
        column.draw()


def test_pin_that_reaches_no_stage(kit):
    with pytest.raises(LayoutError, match="probe: pin Z reaches no stage"):
        xor_column(kit, top={"Z": 9}).draw()


def test_two_stages_drive_one_net(kit):
    column = Column(kit, "probe")
    column.pins(top=XOR_PINS)
    column.add(module.Stage(kit, "X", XOR, cell="probe"))
    column.jog("Y", 6, 9)
    column.jog("Y_N", 5, 11)
    column.add(module.Stage(kit, "W", {"A_i": "A", "A_j": "VSS", "B_i": "B"}, cell="probe"))
    with pytest.raises(LayoutError, match="net Y(_N)? is driven by stages X and W"):
        column.draw()


def test_column_without_stages_or_with_a_name_twice(kit):
    with pytest.raises(LayoutError, match="probe: no stage"):
        Column(kit, "probe").draw()
    column = Column(kit, "probe")
    column.add(module.Stage(kit, "X", XOR))
    with pytest.raises(LayoutError, match="two stages named X"):
        column.add(module.Stage(kit, "X", XOR))


def test_pins_sharing_a_track(kit):
    with pytest.raises(LayoutError, match="pins A and Z share track 8 at the top edge"):
        xor_column(kit, top={"Z": 8})


def test_lanes_share_tracks_and_metal1_in_either_order(kit):
    column = Column(kit, "probe")
    # 6 to 10 and 12 to 14 leave M1.b between their Metal1, so they share a lane; 8 to 9 crosses the first
    assert column._lanes([Jog("P", 6, 10), Jog("A", 12, 14), Jog("C", 8, 9)]) == [0.0, 0.0, 0.41]
    assert column._lanes([Jog("C", 8, 9), Jog("P", 6, 10), Jog("A", 12, 14)]) == [0.0, 0.41, 0.0]
    # a later jog onto a track that an earlier one leaves goes a Via1 pad and Mn.b lower: 0.29 + 0.21
    assert column._lanes([Jog("P", 6, 10), Jog("A", 12, 6)]) == [0.0, 0.5]
    assert column._lanes([Jog("A", 12, 6), Jog("P", 6, 10)]) == [0.0, 0.5]
    # one net may leave a track twice a wire pitch apart
    assert column._lanes([Jog("P", 6, 10), Jog("P", 6, 4)]) == [0.0, 0.41]


def test_stacked_cells(drawings):
    expected = {
        "npx_fa_ll": (18.90, ["P", "AB", "CO", "S"]),
        "npx_cmp42": (37.80, ["P1", "X1B", "CO", "M", "P2", "X4B", "C", "S"]),
    }
    for name, (height, stages) in expected.items():
        drawing = drawings[name]
        assert drawing.height == pytest.approx(height), name
        assert [stage for stage, _, _ in sorted(drawing.stages, key=lambda item: -item[1])] == stages
        assert drawing.cell.references == []


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_port_is_a_pin_at_its_edge(drawings, name):
    kind = CELLS[name]
    drawing = drawings[name]
    for port in kind.inputs:
        assert edge_of(drawing, port) == ("bottom" if port in kind.bottom_inputs else "top"), (name, port)
    for port in kind.outputs:
        assert edge_of(drawing, port) == "bottom", (name, port)
    labels = sorted(label.text for label in drawing.cell.labels)
    assert labels == sorted(kind.inputs + list(kind.outputs) + ["VDD", "VDD", "VSS", "VSS"]), name


def pmos_widths(drawing, stage):
    """Widths of the pMOS actives of one stage of a drawing, which lie in the NWell band."""
    _, y0, y1 = next(item for item in drawing.stages if item[0] == stage)
    right = Frame(drawing.kit).pmos_right
    return sorted({round(x1 - x0, 6) for x0, b0, x1, b1 in drawing.shapes("Activ")
                   if b0 >= y0 - 1e-9 and b1 <= y1 + 1e-9 and 0.3 < x0 and x1 <= right + 1e-9})


def test_adder_sizes_per_stage(kit, drawings):
    drawing = drawings["npx_fa_ll"]
    assert pmos_widths(drawing, "P") == [1.0]
    assert pmos_widths(drawing, "AB") == [1.0]
    assert pmos_widths(drawing, "CO") == [0.6]
    assert pmos_widths(drawing, "S") == [0.6]
    counter = drawings["npx_cmp42"]
    for stage, width in (("P1", 1.0), ("X1B", 1.0), ("CO", 0.6), ("M", 0.6),
                         ("P2", 1.0), ("X4B", 1.0), ("C", 0.6), ("S", 0.6)):
        assert pmos_widths(counter, stage) == [width], stage

    # a table of the caller's replaces the cell's own, stage by stage
    table = dict(adders.ADDER_SIZES["npx_fa_ll"], AB=dict(module.SIZES, inverter_p=0.6), S=module.SIZES)
    swept = adders.full_adder(kit, sizes=table)
    assert pmos_widths(swept, "AB") == [0.6]
    assert pmos_widths(swept, "S") == [1.0]


@pytest.mark.parametrize("generate, cell, stage", [
    (adders.full_adder, "npx_fa_ll", "AB"),
    (adders.compressor, "npx_cmp42", "X4B"),
])
def test_adder_sizes_missing_a_stage(kit, generate, cell, stage):
    table = {name: sizes for name, sizes in adders.ADDER_SIZES[cell].items() if name != stage}
    with pytest.raises(LayoutError, match=f"{cell}: no sizes for stage {stage} "):
        generate(kit, sizes=table)
    with pytest.raises(LayoutError, match=f"{cell}: no sizes for stage P"):
        generate(kit, sizes={})


def test_counter_carry_ignores_ci(kit):
    drawing = adders.compressor(kit)
    # CI enters at the bottom and rises no higher than stage C, so the first counter never touches it
    top_of_c = next(y1 for stage, _, y1 in drawing.stages if stage == "C")
    assert all(y1 <= top_of_c for net, _, (_, _, _, y1) in drawing.pins if net in ("CI", "CI_N"))


def test_pins_cover_all_metal2_of_their_net(drawings):
    unit = 1000

    def region(boxes):
        found = kdb.Region()
        for x0, y0, x1, y1 in boxes:
            found.insert(kdb.Box(round(x0 * unit), round(y0 * unit), round(x1 * unit), round(y1 * unit)))
        return found.merged()

    for name, drawing in drawings.items():
        pins = region(box for _, layer, box in drawing.pins if layer == "Metal2")
        rest = region(drawing.shapes("Metal2")) - pins
        assert rest.interacting(pins).is_empty(), name
