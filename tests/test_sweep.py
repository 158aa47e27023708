import numpy as np
import pytest
from conftest import deck_with

from rioquell import sweep
from rioquell.raw import read_raw

# the trim bench's S21 and S11 sweep by decades, which ngspice's sp ends at 50 MHz * 10^(55/40)
SHORT = 50e6 * 10 ** (55 / 40)


def test_grid_of_the_rf_band_misses_its_upper_edge():
    grid = sweep.RF.grid()
    assert len(grid) == 56 and grid[0] == 50e6
    assert grid[-1] == pytest.approx(1.185687e9, rel=1e-6)
    assert sweep.RF.missing() == [1.2e9]
    assert sweep.RF.labels("sp") == ["sp", "sp_edge"]
    assert sweep.RF.lines("sp", "sp") == [
        "sp dec 40 50000000 1200000000", "write {raw:sp} all", "destroy all",
        "sp lin 1 1200000000 1200000000", "write {raw:sp_edge} all", "destroy all"]


@pytest.mark.parametrize("band, points", [(sweep.NF, 41), (sweep.STABILITY, 121)])
def test_whole_decades_hold_both_edges_and_need_no_edge_run(band, points):
    grid = band.grid()
    assert len(grid) == points and grid[0] == band.low and grid[-1] == pytest.approx(band.high, rel=1e-12)
    assert band.missing() == [] and band.labels("noise") == ["noise"]
    assert band.lines("noise v(load) VSOURCE", "noise", tail=" 1", select=["setplot noise1"]) == [
        f"noise v(load) VSOURCE dec 40 {band.low:.0f} {band.high:.0f} 1", "setplot noise1", "write {raw:noise} all",
        "destroy all"]


@pytest.mark.parametrize("band, missing, run", [
    # the upper edge off the grid, then the lower one, then both, which one lin 3 run holds
    (sweep.Sweep(10e6, 1.2e9, span=(10e6, 10e9)), [1.2e9], "ac lin 1 1200000000 1200000000"),
    (sweep.Sweep(50e6, 1e9, span=(10e6, 10e9)), [50e6], "ac lin 1 50000000 50000000"),
    (sweep.Sweep(50e6, 1.2e9, span=(1e3, 1e10)), [50e6, 1.2e9], "ac lin 3 50000000 1200000000"),
])
def test_edge_run_holds_the_edges_that_the_grid_lacks(band, missing, run):
    assert band.missing() == missing
    lines = band.lines("ac", "t", write="v(x)")
    assert lines[0] == f"ac dec 40 {band.sweep_span[0]:.0f} {band.sweep_span[1]:.0f}"
    assert lines[1:3] == ["write {raw:t} v(x)", "destroy all"]
    assert lines[3:] == [run, "write {raw:t_edge} v(x)", "destroy all"]


@pytest.mark.parametrize("low, high, per_decade, span", [
    (1.2e9, 50e6, 40, None), (50e6, 50e6, 40, None), (0.0, 1e9, 40, None), (50e6, 1.2e9, 0, None),
    (50e6, 1.2e9, 40, (100e6, 10e9)), (50e6, 1.2e9, 40, (1e3, 1e9)),
])
def test_a_band_outside_its_sweep_or_garbled_is_refused(low, high, per_decade, span):
    with pytest.raises(ValueError):
        sweep.Sweep(low, high, per_decade, span)


def parts_of(frequencies):
    """Vectors of runs whose value is a known function of frequency, 1 + i f / 1 GHz."""
    return [{"frequency": np.array(each, dtype=complex), "v": 1 + 1j * np.array(each) / 1e9} for each in frequencies]


@pytest.mark.parametrize("frequencies", [
    [[50e6, 500e6, SHORT], [1.2e9]],
    [[1.2e9], [50e6, 500e6, SHORT]],
    # an edge that both the sweep and an edge run hold counts once
    [[50e6, 500e6, SHORT, 1.2e9], [1.2e9]],
])
def test_join_ends_exactly_at_both_edges_in_either_order(frequencies):
    joined = sweep.RF.join(parts_of(frequencies))
    assert list(joined["frequency"]) == [50e6, 500e6, SHORT, 1.2e9]
    assert joined["v"] == pytest.approx(1 + 1j * joined["frequency"] / 1e9, abs=1e-12)


def test_join_keeps_the_band_of_a_wider_span():
    band = sweep.Sweep(50e6, 1.2e9, span=(1e3, 1e10))
    joined = band.join(parts_of([[1e3, 1e6, 60e6, 1.1e9, 2e9, 1e10], [50e6, 625e6, 1.2e9]]))
    assert list(joined["frequency"]) == [50e6, 60e6, 625e6, 1.1e9, 1.2e9]
    assert joined["v"][-1] == pytest.approx(1 + 1.2j, abs=1e-12)


@pytest.mark.parametrize("parts, message", [
    (parts_of([[50e6, 500e6, SHORT]]), "lacks the band's edge at 1.2e.09 Hz"),
    (parts_of([[60e6, 500e6, SHORT], [1.2e9]]), "lacks the band's edge at 5e.07 Hz"),
    (parts_of([[50e6, 500e6, SHORT], [1.19e9]]), "lacks the band's edge at 1.2e.09 Hz"),
    (parts_of([[10e6, 500e6, 2e9]]), "lacks the band's edge at 5e.07, 1.2e.09 Hz"),
    (parts_of([[50e6, np.nan, 1.2e9]]), "finite"),
    ([{"frequency": np.array([50e6, 1.2e9]), "v": np.array([1.0])}], "not as long"),
    ([{"frequency": np.array([50e6]), "v": np.array([1.0])}, {"frequency": np.array([1.2e9])}], "different vectors"),
    ([{"v": np.array([1.0])}], "no frequency"),
    ([], "no frequency"),
])
def test_join_refuses_a_sweep_without_an_edge_or_garbled(parts, message):
    with pytest.raises(ValueError, match=message):
        sweep.RF.join(parts)


def control(*lines):
    return "\n".join([".control", "set filetype=binary", *lines, ".endc", ".end", ""])


def run_lines(ngspice, deck, lines, labels):
    for label in labels:
        lines = [line.replace(f"{{raw:{label}}}", f"{label}.raw") for line in lines]
    folder = ngspice(deck_with(deck) + control(*lines))
    return {label: read_raw(folder / f"{label}.raw") for label in labels}


def test_sp_sweep_alone_stops_short_and_with_its_edge_run_ends_at_the_edge(ngspice):
    plots = run_lines(ngspice, "ripple.cir", sweep.RF.lines("sp", "sp"), sweep.RF.labels("sp"))
    alone = np.real(plots["sp"][0].vectors["frequency"])
    assert alone[-1] == pytest.approx(SHORT, rel=1e-9) and alone[-1] < 1.19e9
    joined = sweep.RF.join_plots(plots, "sp", "sp")
    assert joined["frequency"][0] == 50e6 and joined["frequency"][-1] == pytest.approx(1.2e9, rel=1e-12)
    assert len(joined["frequency"]) == 57


def test_noise_sweep_of_whole_decades_ends_on_its_edge_by_itself(ngspice):
    lines = sweep.NF.lines("noise v(load) vsource", "noise", tail=" 1", select=["setplot noise1"])
    plots = run_lines(ngspice, "ripple.cir", lines, sweep.NF.labels("noise"))
    joined = sweep.NF.join_plots(plots, "noise", "noise")
    assert joined["frequency"][0] == 100e6 and joined["frequency"][-1] == pytest.approx(1e9, rel=1e-12)
    assert len(joined["frequency"]) == 41


def test_noise_edge_run_is_its_spectrum(ngspice):
    band = sweep.Sweep(100e6, 1.2e9)
    lines = ["set sqrnoise", *band.lines("noise v(load) vsource", "noise", tail=" 1", select=["setplot noise1"])]
    plots = run_lines(ngspice, "ripple.cir", lines, band.labels("noise"))
    joined = band.join_plots(plots, "noise", "noise spectral density")
    assert joined["frequency"][-1] == pytest.approx(1.2e9, rel=1e-12) and len(joined["frequency"]) == 45
    # the load's 100 ohm sources seen through the 10 MHz pole: 4kT 50 ohm / (1 + (f / 10 MHz)^2)
    expected = 4 * 1.380649e-23 * 300.15 * 50 / (1 + (joined["frequency"] / 10e6) ** 2)
    assert np.real(joined["onoise_spectrum"]) == pytest.approx(expected, rel=1e-3)


def test_ac_band_inside_a_wider_sweep_gets_both_edges(ngspice):
    band = sweep.Sweep(50e6, 1.2e9, span=(1e3, 1e10))
    plots = run_lines(ngspice, "ripple.cir", band.lines("ac", "ac", write="v(load)"), band.labels("ac"))
    joined = band.join_plots(plots, "ac", "ac")
    assert joined["frequency"][0] == 50e6 and joined["frequency"][-1] == pytest.approx(1.2e9, rel=1e-12)
    # the gain of one half under the 10 MHz pole
    expected = 0.5 / (1 + 1j * joined["frequency"] / 10e6)
    assert joined["v(load)"] == pytest.approx(expected, rel=1e-9)


def test_lin_2_holds_its_start_alone(ngspice):
    plots = run_lines(ngspice, "ripple.cir", ["sp lin 2 50e6 1.2e9", "write {raw:two} all"], ["two"])
    assert list(np.real(plots["two"][0].vectors["frequency"])) == [50e6]
