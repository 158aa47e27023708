import numpy as np
import pytest
from conftest import deck_with

from rioquell import rf
from rioquell.raw import plot_named, read_raw

BOLTZMANN = 1.380649e-23
ATTENUATION = 4.0
HOT = 85.0


def pad_spectrum(ngspice, circuit_temp, source_temp, load_noisy=0):
    text = deck_with(
        "pad_noise.cir", circuit_temp=circuit_temp, source_temp=source_temp, load_noisy=load_noisy
    )
    folder = ngspice(text)
    return plot_named(read_raw(folder / "pad_noise.raw"), "noise spectral density").vectors


def expected_nf(circuit_kelvin):
    return 10 * np.log10(1 + (ATTENUATION - 1) * circuit_kelvin / 290)


def source_kelvin(vectors):
    # the pad divides the source's open-circuit noise voltage by 2 * 2
    return vectors["onoise_rs"] * 16 / (4 * BOLTZMANN * 50)


def test_pad_reads_its_attenuation_at_290_kelvin(ngspice):
    vectors = pad_spectrum(ngspice, 16.85, 16.85)
    nf = rf.noise_figure(vectors["onoise_spectrum"], vectors["onoise_rs"])

    assert "onoise_rl" not in vectors
    assert np.allclose(source_kelvin(vectors), 290.0, rtol=1e-3)
    assert np.all(np.abs(nf - 6.0) < 0.1)
    assert np.allclose(nf, 10 * np.log10(ATTENUATION), atol=0.01)


def test_hot_pad_with_source_held_at_290_kelvin(ngspice):
    vectors = pad_spectrum(ngspice, HOT, 16.85)
    nf = rf.noise_figure(vectors["onoise_spectrum"], vectors["onoise_rs"])

    assert np.allclose(source_kelvin(vectors), 290.0, rtol=1e-3)
    assert np.all(np.abs(nf - expected_nf(273.15 + HOT)) < 0.1)


def test_hot_pad_by_formula_with_source_at_circuit_temperature(ngspice):
    vectors = pad_spectrum(ngspice, HOT, HOT)
    nf = rf.noise_figure_at_temperature(vectors["onoise_spectrum"], vectors["onoise_rs"], 273.15 + HOT)

    assert np.allclose(source_kelvin(vectors), 273.15 + HOT, rtol=1e-3)
    assert np.all(np.abs(nf - expected_nf(273.15 + HOT)) < 0.1)


@pytest.mark.parametrize("circuit_temp", [16.85, HOT])
def test_noisy_load_removed_by_formula(ngspice, circuit_temp):
    kelvin = 273.15 + circuit_temp
    held = pad_spectrum(ngspice, circuit_temp, 16.85, load_noisy=1)
    total, source, load = held["onoise_spectrum"], held["onoise_rs"], held["onoise_rl"]

    assert np.all(rf.noise_figure(total, source) - expected_nf(kelvin) > 2.0)
    assert np.all(np.abs(rf.noise_figure(total, source, load) - expected_nf(kelvin)) < 0.1)

    warm = pad_spectrum(ngspice, circuit_temp, circuit_temp, load_noisy=1)
    nf = rf.noise_figure_at_temperature(
        warm["onoise_spectrum"], warm["onoise_rs"], kelvin, warm["onoise_rl"]
    )
    assert np.all(np.abs(nf - expected_nf(kelvin)) < 0.1)


def test_device_noise_sums_matching_devices(ngspice):
    vectors = pad_spectrum(ngspice, 16.85, 16.85)

    assert set(rf.device_totals(vectors)) == {"rs", "r1", "r2", "r3"}
    assert np.array_equal(rf.device_noise(vectors, ["rs"]), vectors["onoise_rs"])
    pad = vectors["onoise_r1"] + vectors["onoise_r2"] + vectors["onoise_r3"]
    assert np.allclose(rf.device_noise(vectors, ["R[1-3]"]), pad, rtol=1e-12)
    assert np.allclose(rf.device_noise(vectors, ["r1", "r2", "r3*"]), pad, rtol=1e-12)
    assert np.allclose(pad / vectors["onoise_spectrum"], 1 - 1 / ATTENUATION, rtol=1e-3)
    with pytest.raises(KeyError):
        rf.device_noise(vectors, ["xdut*"])
    with pytest.raises(KeyError, match="xdut"):
        rf.device_noise(vectors, ["r1", "xdut*"])


def test_noise_sum_check(ngspice):
    vectors = pad_spectrum(ngspice, 16.85, 16.85)
    rf.check_noise_sum(vectors, rtol=1e-6)

    lost = {key: value for key, value in vectors.items() if not key.startswith("onoise_r2")}
    with pytest.raises(ValueError):
        rf.check_noise_sum(lost, rtol=1e-3)

    # the density plot without `set sqrnoise` holds V/sqrt(Hz), which does not add up
    rooted = {key: np.sqrt(value) for key, value in vectors.items()}
    with pytest.raises(ValueError):
        rf.check_noise_sum(rooted, rtol=1e-3)


def test_noise_figure_is_vectorised_and_exact():
    source = np.array([1.0, 2.0, 4.0]) * 1e-20
    total = source * np.array([1.0, 2.0, 10.0])

    assert np.allclose(rf.noise_figure(total, source), [0.0, 10 * np.log10(2), 10.0])
    assert np.allclose(rf.noise_figure_at_temperature(total, source, 290.0), [0.0, 10 * np.log10(2), 10.0])
    # source at 580 K: the added noise counts against half of it
    assert np.allclose(rf.noise_figure_at_temperature(total, source, 580.0), 10 * np.log10([1.0, 3.0, 19.0]))
