import subprocess

import pytest

from conftest import SWEEP, sized
from flupa import ROOT, module
from flupa.library import CELLS
from flupa.draw import Drawing, LayoutError
from flupa.template import Frame


def test_strips_put_ties_on_their_rails():
    assert module.strips(module.CONFIGS["npx_and2"]) == (("A_N", "Q_N", "VDD"), ("A", "Q", "VSS"))
    assert module.strips(module.CONFIGS["npx_or2"]) == (("A", "Q", "VDD"), ("A_N", "Q_N", "VSS"))
    assert module.strips(module.CONFIGS["npx_xor2"]) == (("A", "Q", "A_N"), ("A_N", "Q_N", "A"))


def test_complement():
    assert [module.complement(net) for net in ("A", "B_N", "VDD", "VSS")] == ["A_N", "B", "VSS", "VDD"]


def test_inverter_just_too_wide(kit):
    # the nMOS region runs from 2.465 to 8.855 um and the pMOS band is 1.10 um wide
    module.generate(kit, "npx_and2", sizes=dict(module.SIZES, inverter_n=6.39))
    with pytest.raises(LayoutError, match="inverter nMOS W=6.395 um does not fit its region, which leaves 6.39 um"):
        module.generate(kit, "npx_and2", sizes=dict(module.SIZES, inverter_n=6.395))
    module.generate(kit, "npx_and2", sizes=dict(module.SIZES, inverter_p=1.10))
    with pytest.raises(LayoutError, match="inverter pMOS W=1.105 um does not fit its region, which leaves 1.1 um"):
        module.generate(kit, "npx_and2", sizes=dict(module.SIZES, inverter_p=1.105))


def test_pass_strip_just_too_wide_on_the_left(kit):
    # the gap's via1 pad (0.145), M1.b and the strip's own pad (0.145) put the last contact centre 0.47 left
    # of track 10 at 4.80; 2.03 um holds six contacts 0.085 from its edges, so it spans 2.465 to 4.495
    module.generate(kit, "npx_xor2", sizes=dict(module.SIZES, **{"pass": 2.03}))
    with pytest.raises(LayoutError, match="pass strip W=2.035 um does not fit left of the B_i gap, which leaves 2.03 um"):
        module.generate(kit, "npx_xor2", sizes=dict(module.SIZES, **{"pass": 2.035}))


def test_pass_strip_just_too_wide_on_the_right(kit):
    # with the left side moved out of the way the right strip ends where the metal1 over its last contact
    # keeps M1.b from a via1 pad on track 19: 9.12 - 0.105 - 0.18 - 0.145 + 0.08 + 0.07 = 8.84
    frame = Frame(kit)
    frame.nmos_left = 0.0
    drawing = Drawing(kit, "probe_strips")
    _, right = module.strip_places(drawing, frame, 3.745)
    assert right + 3.745 == pytest.approx(8.84)
    with pytest.raises(LayoutError, match="pass strip W=3.75 um does not fit right of the B_i gap, which leaves 3.745 um"):
        module.strip_places(drawing, frame, 3.75)


def test_strips_leave_their_tracks_only_when_they_must(kit):
    frame = Frame(kit)
    drawing = Drawing(kit, "probe_strips")
    # 0.5 um stays centred on tracks 9 and 11 (4.32 and 5.28)
    assert module.strip_places(drawing, frame, 0.5) == [pytest.approx(4.07), pytest.approx(5.03)]
    # wider strips put their nearest contact centre 0.47 from the gap at 4.80: three contacts 0.16 inside
    # a 1 um strip, six 0.15 inside a 2 um strip
    assert module.strip_places(drawing, frame, 1.0) == [pytest.approx(3.49), pytest.approx(5.11)]
    assert module.strip_places(drawing, frame, 2.0) == [pytest.approx(2.48), pytest.approx(5.12)]


def test_every_sweep_point_draws(kit):
    # a pMOS under 0.30 um takes the dog-bone pitch and one more 0.42 um row
    for width, wn, wp in SWEEP:
        for name, present in (("npx_and2", 4.20), ("npx_or2", 4.20), ("npx_xor2", 5.04)):
            drawing = module.generate(kit, name, sizes=sized(width, wn, wp))
            expected = present + 0.42 if wp < 0.30 else present
            assert drawing.height == pytest.approx(expected), (name, width, wn, wp)


def pin_places(drawing):
    frame = Frame(drawing.kit)
    places = {}
    for net, layer, (x0, y0, x1, y1) in drawing.pins:
        if net in ("VDD", "VSS"):
            continue
        edge = "bottom" if y0 == pytest.approx(0.105) else "top" if y1 == pytest.approx(drawing.height - 0.105) else None
        places[net] = (round((x0 + x1) / 2 / frame.track_pitch, 6), edge)
    return places


def test_pins_keep_their_tracks_at_the_sweep_corners(drawings, corner_drawings):
    for (name, point), drawing in corner_drawings.items():
        assert pin_places(drawing) == pin_places(drawings[name]), (name, point)


def test_every_pin_is_drawn_once(drawings):
    for name, drawing in drawings.items():
        nets = [net for net, layer, _ in drawing.pins if layer == "Metal2" and net not in ("VDD", "VSS")]
        assert sorted(nets) == sorted(CELLS[name].inputs + list(CELLS[name].outputs)), name


def test_bottom_net_of_a_mux_gets_its_own_terminal(kit):
    # C is neither a supply nor the other strip's top, so it keeps its bottom-row via and is reached from the top
    config = {"A_i": "A", "A_j": "C", "B_i": "B"}
    stage = module.Stage(kit, "npx_probe", config)
    assert stage.terminal("C") == (6, pytest.approx(2.91))
    assert stage.terminal("C_N") == (14, pytest.approx(2.91))
    assert stage.reach("C", 6) == {"top"}
    assert stage.reach("C_N", 14) == {"top", "bottom"}
    places = pin_places(module.generate(kit, "npx_probe", config=config))
    assert places["C"] == (6, "top") and places["C_N"] == (14, "top")


@pytest.mark.parametrize("name", ["inverter_wn", "or2_tie_both", "or2_tie_layout"])
def test_fault_patch_still_applies(name):
    path = ROOT / "tests" / "faults" / f"{name}.patch"
    assert path.read_text().startswith("A deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout, done.stdout
