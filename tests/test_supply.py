import numpy as np
import pytest

from rioquell import supply
from rioquell.raw import Plot

ACTIVE = {"s": 0.413, "out": 0.544, "vg": 0.854, "bn": 0.625, "reference": 50e-6}


def test_end_at_the_active_point_misses_nothing():
    final = {"s": 0.421, "out": 0.536, "vg": 0.855, "bn": 0.624, "reference": 48e-6}
    assert supply.misses(final, ACTIVE, "ramp") == []


def test_dead_reference_is_missed_even_with_the_nodes_in_band():
    final = dict(ACTIVE, reference=0.4e-6)
    found = supply.misses(final, ACTIVE, "zero")
    assert len(found) == 1 and "reference" in found[0]
    assert supply.misses(final, ACTIVE, "zero", nodes=()) == found


def test_node_out_of_band_is_missed():
    final = dict(ACTIVE, out=ACTIVE["out"] + 0.011)
    found = supply.misses(final, ACTIVE, "slow")
    assert len(found) == 1 and "V(out)" in found[0]
    assert supply.misses(final, ACTIVE, "slow", nodes=()) == []


def test_ramp_fixture_raises_the_high_pins_with_the_supply():
    lines = supply.ramp_fixture(4, 1.2, 27.0, 1e-6).splitlines()
    assert "VDD vdd 0 pwl(0 0 1e-06 1.2)" in lines
    assert "VPIN2 pin2 0 pwl(0 0 1e-06 1.2)" in lines
    assert "VPIN0 pin0 0 dc 0" in lines and "VPIN1 pin1 0 dc 0" in lines
    assert all(f"RPIN{bit} pin{bit} t{bit} 1k" in lines for bit in range(3))


REFERENCE = ["@n.xlna.xbias.xn2.nsg13_lv_nmos[ids]"]
FINGERS = ["@n.xlna.x96.nsg13_lv_nmos[ids]", "@n.xlna.x111.nsg13_lv_nmos[ids]"]


def transient(references, currents):
    vectors = {"time": np.array([0.0, 1e-6]), "i(vdd)": np.array([0.0, -8e-3])}
    vectors.update({f"i({name})": np.array([0.0, value]) for name, value in zip(references, currents)})
    vectors.update({name: np.array([0.0, 0.5]) for name in supply.NODES.values()})
    return vectors


def test_waveforms_read_the_saved_reference():
    vectors = transient(REFERENCE, [5e-5])
    waves = supply.waveforms([Plot("Transient Analysis", "real", vectors=vectors)], "tran", REFERENCE)
    assert waves.final() == pytest.approx({"s": 0.5, "out": 0.5, "vg": 0.5, "bn": 0.5, "reference": 5e-5})
    assert waves.supply_current[-1] == pytest.approx(8e-3)
    del vectors[f"i({REFERENCE[0]})"]
    with pytest.raises(KeyError):
        supply.waveforms([Plot("Transient Analysis", "real", vectors=vectors)], "tran", REFERENCE)


def test_waveforms_sum_the_reference_over_its_fingers():
    vectors = transient(FINGERS, [3e-5, 2e-5])
    waves = supply.waveforms([Plot("Transient Analysis", "real", vectors=vectors)], "tran", FINGERS)
    assert waves.final()["reference"] == pytest.approx(5e-5)
    assert all(name in supply.probes(FINGERS).split() for name in FINGERS)
