import pytest
from conftest import CASES

from rioquell.netlist import NetlistError, leaves, read_leaves

TRANSISTORS = ["sg13_lv_nmos", "sg13_lv_pmos"]


def test_transistors_under_two_levels():
    found = read_leaves(CASES / "hierarchy.sp", ("xdut", "chain"), TRANSISTORS)

    assert [device.path for device in found] == [
        "xdut.xfirst.xn", "xdut.xfirst.xp", "xdut.xsecond.xn", "xdut.xsecond.xp", "xdut.xtail"]
    assert [device.cell for device in found] == TRANSISTORS * 2 + ["sg13_lv_nmos"]
    assert found[1].parent == "pair" and found[1].name == "xp"
    assert found[1].nets == ("out", "in", "vdd", "vdd")
    assert found[4].parent == "chain"
    assert found[1].top_nets == ("m", "a", "vdd", "vdd")
    assert found[2].top_nets == ("y", "m", "vss", "vss")
    assert dict(found[2].parameters) == {"w": "1u", "l": "0.13u"}


def test_missing_top_and_open_subcircuit_fail():
    text = (CASES / "hierarchy.sp").read_text()

    with pytest.raises(NetlistError, match="lna"):
        leaves(text, ("xlna", "lna"), TRANSISTORS)
    with pytest.raises(NetlistError, match="never ends"):
        leaves(text.replace(".ends chain", ""), ("xdut", "chain"), TRANSISTORS)
