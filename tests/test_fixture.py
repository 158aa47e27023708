import numpy as np
import pytest
from conftest import deck_with

from rioquell import fixture, rf
from rioquell.raw import read_raw

BAND = (50e6, 1.2e9)


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.deg2rad(degrees))


# Pozar, "Microwave Engineering", 4th ed., Section 12.2, Example 12.2
UNSTABLE = [[polar(0.894, -60.6), polar(0.020, 62.4)], [polar(3.122, 123.6), polar(0.781, -27.6)]]


def test_reverse_and_output_terms_of_a_textbook_matrix():
    s = np.array([UNSTABLE])
    assert rf.s12_db(s) == pytest.approx([20 * np.log10(0.020)], abs=1e-9)
    assert rf.s22_db(s) == pytest.approx([20 * np.log10(0.781)], abs=1e-9)


@pytest.mark.parametrize("values, worst", [([-20.0, -9.0, -15.0], -9.0), ([-9.0, -20.0, -15.0], -9.0),
                                           ([-15.0, -20.0, -9.0], -9.0)])
def test_band_max_in_any_order(values, worst):
    assert rf.band_max([50e6, 500e6, 1.2e9], values, BAND) == worst


def test_band_max_leaves_out_points_beyond_the_band():
    assert rf.band_max([10e6, 50e6, 1.2e9, 2e9], [0.0, -12.0, -10.0, 5.0], BAND) == -10.0


@pytest.mark.parametrize("frequency, values, message", [
    ([50e6, 500e6, 1.18569e9], [-20.0, -9.0, -15.0], "does not cover"),
    ([60e6, 500e6, 1.2e9], [-20.0, -9.0, -15.0], "does not cover"),
    ([50e6, 500e6, 1.2e9], [-20.0, np.nan, -15.0], "not finite"),
    ([50e6, 1.2e9], [-20.0, -9.0, -15.0], "matching"),
    ([], [], "matching"),
])
def test_band_max_refuses_a_short_or_garbled_sweep(frequency, values, message):
    with pytest.raises(ValueError, match=message):
        rf.band_max(frequency, values, BAND)


def test_supply_gain_sign_and_size():
    frequency = [1e6, 10e6, 100e6]
    load = [2.0, 0.5, 1j]
    supply = [1.0, 1.0, 0.5]
    assert rf.supply_gain_db(frequency, load, supply, frequency) == pytest.approx(
        [6.0206, -6.0206, 6.0206], abs=1e-4)
    assert rf.supply_gain_db(frequency, load, supply, [100e6, 1e6]) == pytest.approx([6.0206, 6.0206], abs=1e-4)


@pytest.mark.parametrize("load, supply, at, message", [
    ([1.0, 1.0], [1.0, 1.0], [1e6, 5e6], "0 points at 5e"),
    ([1.0, 1.0], [1.0, 0.0], [10e6], "no usable"),
    ([np.nan, 1.0], [1.0, 1.0], [1e6], "no usable"),
    ([1.0], [1.0, 1.0], [1e6], "matching"),
])
def test_supply_gain_refuses_missing_or_garbled_points(load, supply, at, message):
    with pytest.raises(ValueError, match=message):
        rf.supply_gain_db([1e6, 10e6], load, supply, at)


def control(*lines):
    return "\n".join([".control", "set filetype=binary", *lines, ".endc", ".end", ""])


def test_ripple_run_keeps_the_rf_source_quiet(ngspice):
    lines = [line.replace("{raw:ripple}", "ripple.raw") for line in fixture.ripple_lines("ripple")]
    folder = ngspice(deck_with("ripple.cir") + control(*lines))
    figures = fixture.ripple_figures(read_raw(folder / "ripple.raw"))
    pole = 1 + 1j * np.array(fixture.RIPPLE_FREQUENCIES) / 10e6
    expected = 20 * np.log10(np.abs(0.5 / pole))
    assert list(figures) == list(fixture.RIPPLE_FIGURES)
    assert list(figures.values()) == pytest.approx(expected, abs=1e-3)
    assert figures["psrr_10m_db"] == pytest.approx(-9.03, abs=0.01)


def test_ripple_figures_need_the_supply(ngspice):
    folder = ngspice(deck_with("ripple.cir") + control("ac dec 1 1e6 100e6", "write ripple.raw v(load)"))
    with pytest.raises(ValueError, match=r"lacks v\(vdd\)"):
        fixture.ripple_figures(read_raw(folder / "ripple.raw"))


def test_pad_and_edge_give_s11_at_the_band_edge(ngspice):
    lines = ["sp dec 40 50e6 1.2e9", "write sp.raw all", "destroy all",
             *fixture.edge_lines("edge", BAND[1]), *fixture.pad_lines(),
             "sp dec 40 50e6 1.2e9", "write pad.raw all", "destroy all", *fixture.edge_lines("pad_edge", BAND[1])]
    lines = [line.replace("{raw:edge}", "edge.raw").replace("{raw:pad_edge}", "pad_edge.raw") for line in lines]
    folder = ngspice(deck_with("ripple.cir") + fixture.pad() + "\n" + control(*lines))
    plots = {label: read_raw(folder / f"{label}.raw") for label in ("sp", "edge", "pad", "pad_edge")}

    # 100 ohm at in beside 1 kohm into the second port's 50 ohm
    admittance = 1 / 100 + 1 / 1050 + 2j * np.pi * BAND[1] * fixture.PAD
    s11 = (1 / 50 - admittance) / (1 / 50 + admittance)
    assert fixture.sweep_max(plots["pad"], plots["pad_edge"], rf.s11_db, BAND) == pytest.approx(
        20 * np.log10(abs(s11)), abs=1e-4)
    bare = (1 / 50 - 1 / 100 - 1 / 1050) / (1 / 50 + 1 / 100 + 1 / 1050)
    assert fixture.sweep_max(plots["sp"], plots["edge"], rf.s11_db, BAND) == pytest.approx(
        20 * np.log10(abs(bare)), abs=1e-4)
    with pytest.raises(ValueError, match="does not cover"):
        rf.band_max(np.real(plots["pad"][0].vectors["frequency"]), np.zeros(56), BAND)
