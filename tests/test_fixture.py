import numpy as np
import pytest
from conftest import deck_with

from rioquell import fixture, rf, sweep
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


def test_band_min_in_any_order():
    assert rf.band_min([50e6, 500e6, 1.2e9], [14.0, 12.5, 13.0], BAND) == 12.5
    assert rf.band_min([50e6, 500e6, 1.2e9], [13.0, 14.0, 12.5], BAND) == 12.5
    assert rf.band_min([1.2e9, 500e6, 50e6], [12.5, 14.0, 13.0], BAND) == 12.5
    assert rf.band_min([10e6, 50e6, 1.2e9], [-3.0, 12.0, 13.0], BAND) == 12.0


@pytest.mark.parametrize("frequency, values, message", [
    # the trim bench's sweep by decades without its edge run
    ([50e6, 500e6, 1.18569e9], [-20.0, -9.0, -15.0], "lacks the band's edge at 1.2e.09 Hz"),
    ([60e6, 500e6, 1.2e9], [-20.0, -9.0, -15.0], "lacks the band's edge at 5e.07 Hz"),
    # a sweep past both edges that holds neither, which the reader once took
    ([10e6, 500e6, 2e9], [-20.0, -9.0, -15.0], "lacks the band's edge at 5e.07, 1.2e.09 Hz"),
    ([50e6, 500e6, 1.2e9], [-20.0, np.nan, -15.0], "not finite"),
    ([50e6, 1.2e9], [-20.0, -9.0, -15.0], "matching"),
    ([], [], "matching"),
])
@pytest.mark.parametrize("reader", [rf.band_max, rf.band_min])
def test_band_readers_refuse_a_sweep_without_an_edge_or_garbled(reader, frequency, values, message):
    with pytest.raises(ValueError, match=message):
        reader(frequency, values, BAND)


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


def port_s11(frequency, pad):
    """S11 of ripple.cir's port: 100 ohm and 1.09 pF at in with the pad, and 1 kohm into the second port's 50 ohm,
    behind the 1 nF DC block."""
    omega = 2 * np.pi * frequency
    impedance = 1 / (1 / 100 + 1 / 1050 + 1j * omega * (1.09e-12 + pad)) + 1 / (1j * omega * 1e-9)
    return (impedance - 50) / (impedance + 50)


def pad_deck(ngspice):
    """ripple.cir's port swept over the RF band with its edge run, without the pad and with it, and its ripple."""
    lines = [*sweep.RF.lines("sp", "sp"), *fixture.pad_lines(), *sweep.RF.lines("sp", "pad"),
             *fixture.ripple_lines("ripple")]
    labels = [*sweep.RF.labels("sp"), *sweep.RF.labels("pad"), "ripple"]
    for label in labels:
        lines = [line.replace(f"{{raw:{label}}}", f"{label}.raw") for line in lines]
    folder = ngspice(deck_with("ripple.cir") + fixture.pad() + "\n" + control(*lines))
    return {label: read_raw(folder / f"{label}.raw") for label in labels}


def test_with_pad_against_the_port_in_closed_form():
    frequency = np.array([50e6, 1.2e9])
    for pad in fixture.PADS:
        assert fixture.with_pad(frequency, port_s11(frequency, 0.0), pad) == pytest.approx(
            port_s11(frequency, pad), abs=1e-12)


def test_pad_figures_at_the_band_edge(ngspice):
    figures = fixture.figures(pad_deck(ngspice), sweep.RF)

    # S11 rises to the band's upper edge, where the sweep by decades alone would stop at 1.186 GHz and read less
    at_edge = {pad: 20 * np.log10(abs(port_s11(1.2e9, pad))) for pad in fixture.PADS}
    assert figures["s11_pad_max_db"] == pytest.approx(at_edge[fixture.PAD], abs=1e-4)
    assert figures["s11_pad_max_db"] == pytest.approx(-7.886, abs=1e-3)
    for pad in (50e-15, 80e-15, 100e-15, 120e-15):
        assert figures[f"s11_pad{1e15 * pad:.0f}ff_max_db"] == pytest.approx(at_edge[pad], abs=1e-4)
    # 100 fF reads -8.038 dB and 120 fF -7.977 dB at 1.2 GHz, while 120 fF would pass at 1.186 GHz with -8.021 dB
    assert figures["pad_max_ff"] == pytest.approx(100.0, abs=1e-9)
    assert figures["s11_pad120ff_max_db"] > fixture.PAD_LIMIT_DB > figures["s11_pad100ff_max_db"]
    short = 20 * np.log10(abs(port_s11(50e6 * 10 ** (55 / 40), 120e-15)))
    assert short == pytest.approx(-8.021, abs=1e-3)
    assert list(figures)[:4] == ["s12_max_db", "s22_max_db", "s11_pad_max_db", "pad_max_ff"]


@pytest.mark.parametrize("pads, expected", [
    ((0.0, 50e-15, 100e-15, 150e-15), 100e-15),
    ((150e-15, 100e-15, 50e-15, 0.0), 100e-15),
    ((120e-15, 150e-15), fixture.NO_PAD),
])
def test_pad_max_takes_the_largest_pad_within_the_limit_in_any_order(pads, expected):
    frequency = np.array([50e6, 600e6, 1.2e9])
    largest, worst = fixture.pad_max(frequency, port_s11(frequency, 0.0), sweep.RF, pads=pads)
    assert largest == expected
    assert list(worst) == list(pads)


def test_pad_max_refuses_a_sweep_without_its_edge():
    frequency = np.array([50e6, 600e6, 50e6 * 10 ** (55 / 40)])
    with pytest.raises(ValueError, match="lacks the band's edge at 1.2e.09 Hz"):
        fixture.pad_max(frequency, port_s11(frequency, 0.0), sweep.RF)


@pytest.mark.parametrize("spoil, message", [
    # the pad run's plots swapped for the run without it: the computed pad no longer matches the simulated one
    (lambda plots: {**plots, "pad": plots["sp"], "pad_edge": plots["sp_edge"]}, "differs from the simulated one"),
    (lambda plots: {key: value for key, value in plots.items() if key != "pad_edge"}, "has no run pad_edge"),
    (lambda plots: {**plots, "sp_edge": plots["sp"]}, "lacks the band's edge at 1.2e.09 Hz"),
])
def test_pad_figures_refuse_a_garbled_or_short_run(ngspice, spoil, message):
    with pytest.raises(ValueError, match=message):
        fixture.figures(spoil(pad_deck(ngspice)), sweep.RF)
