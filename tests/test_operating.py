import numpy as np
import pytest

from rioquell import operating

HELD = operating.State({"in": 0.504, "out": 0.544, "xlna.s": 0.413, "vdd": 1.2}, 8.77e-3, 50e-6)


def op_vectors(**voltages):
    vectors = {f"v({name})": np.array([value]) for name, value in voltages.items()}
    vectors["v(n.xlna.xmatch.xm1.nsg13_lv_nmos#gp)"] = np.array([-3.0])
    vectors["i(vdd)"] = np.array([-voltages.pop("current", 8.5e-3)])
    return vectors


def test_true_point_passes():
    operating.check(op_vectors(**{"in": 0.51, "out": 0.55, "xlna.s": 0.42, "vdd": 1.2}), HELD, 1.2, "op4")


def test_node_far_outside_the_rails_fails():
    vectors = op_vectors(**{"in": -1.306e15, "out": 0.55, "xlna.s": 0.42, "vdd": 1.2})
    with pytest.raises(operating.FalseOperatingPoint, match=r"op3.*V\(in\) = -1.306e\+15"):
        operating.check(vectors, HELD, 1.2, "op3")


def test_node_just_above_the_supply_fails():
    with pytest.raises(operating.FalseOperatingPoint, match="rails"):
        operating.check(op_vectors(**{"in": 0.5, "out": 1.31, "vdd": 1.2}), HELD, 1.2, "op")


@pytest.mark.parametrize("current", [4.0e-3, 14.0e-3])
def test_supply_current_outside_its_window_fails_both_ways(current):
    with pytest.raises(operating.FalseOperatingPoint, match="supply current"):
        operating.check(op_vectors(**{"in": 0.5, "current": current}), HELD, 1.2, "op")


@pytest.mark.parametrize("node, value", [("in", 1.028), ("in", 0.38), ("xlna.s", 0.25), ("xlna.s", 0.55)])
def test_bias_node_away_from_its_held_voltage_fails_both_ways(node, value):
    voltages = {"in": 0.51, "out": 0.55, "xlna.s": 0.42, "vdd": 1.2, node: value}
    with pytest.raises(operating.FalseOperatingPoint, match=rf"V\({node}\) = "):
        operating.check(op_vectors(**voltages), HELD, 1.2, "op0")


def test_missing_bias_node_fails():
    with pytest.raises(operating.FalseOperatingPoint, match="missing"):
        operating.check(op_vectors(**{"in": 0.51, "out": 0.55, "vdd": 1.2}), HELD, 1.2, "op0")


def test_internal_model_nodes_are_left_out():
    assert set(operating.circuit_voltages(op_vectors(**{"in": 0.5}))) == {"in"}


def test_nodeset_holds_the_lna_nodes_only():
    line = operating.nodeset(HELD)
    assert line == ".nodeset v(in)=0.50400 v(out)=0.54400 v(xlna.s)=0.41300"
