from pathlib import Path

import pytest

from layout import abstract

CASES = Path(__file__).resolve().parent / "cases" / "abstract"
LEF = Path(__file__).resolve().parents[1] / "build" / "layout" / "lna.lef"


def case(name):
    return abstract.read((CASES / f"{name}.lef").read_text())["block"]


def test_reader_takes_size_origin_pins_and_obstructions():
    cell = case("edge")
    assert cell.size == (20.0, 20.0)
    assert cell.boundary == (-1.0, 0.0, 19.0, 20.0)
    assert cell.pins["a"].direction == "INPUT"
    assert cell.pins["a"].shapes == [("Metal3", (-1.0, 8.0, 1.0, 8.2))]
    assert [layer for layer, _ in cell.obstructions] == ["Metal3"] * 3 + ["Metal4"]


def test_pin_at_the_edge_passes_under_a_covered_layer_above():
    assert abstract.access(case("edge")) == {}


def test_pins_buried_under_the_layer_above_or_in_a_hole_of_it_fail():
    assert list(abstract.access(case("buried"))) == ["a", "b"]


def test_pin_under_a_clear_lane_of_the_layer_above_passes():
    assert abstract.access(case("lane")) == {}


def test_pins_inside_on_the_top_metals_with_nothing_above_pass():
    assert abstract.access(case("top")) == {}


def test_power_pin_that_is_a_patch_fails_and_a_strap_passes():
    failures = abstract.access(case("patch"))
    assert list(failures) == ["vdd"]
    assert "strap" in failures["vdd"]


@pytest.mark.parametrize("name", ["truncated", "garbled"])
def test_broken_lef_is_an_error(name):
    with pytest.raises(ValueError):
        abstract.read((CASES / f"{name}.lef").read_text())


def test_drawn_lna_pins_are_reached():
    assert LEF.exists(), f"{LEF} is missing; make gds writes it"
    cell = abstract.read(LEF.read_text())["lna"]
    assert {"in", "out", "t0", "t1", "t2", "vdd", "vss"} <= set(cell.pins)
    assert abstract.access(cell) == {}
