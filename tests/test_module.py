import pytest

from flupa import module
from flupa.draw import LayoutError


def test_strips_put_ties_on_their_rails():
    assert module.strips(module.CONFIGS["npx_and2"]) == (("A_N", "Q_N", "VDD"), ("A", "Q", "VSS"))
    assert module.strips(module.CONFIGS["npx_or2"]) == (("A", "Q", "VDD"), ("A_N", "Q_N", "VSS"))
    assert module.strips(module.CONFIGS["npx_xor2"]) == (("A", "Q", "A_N"), ("A_N", "Q_N", "A"))


def test_complement():
    assert [module.complement(net) for net in ("A", "B_N", "VDD", "VSS")] == ["A_N", "B", "VSS", "VDD"]


def test_inverter_just_too_wide(kit):
    # the nMOS region runs from 2.465 to 8.855 um and the pMOS band is 1.10 um wide
    module.generate(kit, "npx_and2", sizes=dict(module.SIZES, inverter_n=6.39))
    with pytest.raises(LayoutError, match="does not fit"):
        module.generate(kit, "npx_and2", sizes=dict(module.SIZES, inverter_n=6.395))
    module.generate(kit, "npx_and2", sizes=dict(module.SIZES, inverter_p=1.10))
    with pytest.raises(LayoutError, match="does not fit"):
        module.generate(kit, "npx_and2", sizes=dict(module.SIZES, inverter_p=1.105))


def test_every_pin_is_drawn_once(drawings):
    for name, drawing in drawings.items():
        nets = [net for net, layer, _ in drawing.pins if layer == "Metal2" and net not in ("VDD", "VSS")]
        assert sorted(nets) == ["A", "A_N", "B", "B_N", "Y", "Y_N"], name


def test_bottom_net_without_a_pin(kit):
    with pytest.raises(LayoutError, match="bottom net C reaches no pin"):
        module.generate(kit, "npx_probe", config={"A_i": "A", "A_j": "C", "B_i": "B"})
