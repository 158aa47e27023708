import numpy as np
import pytest

from rioquell import production, trim


@pytest.mark.parametrize("resistance", [25.0, 50.0, 80.0])
def test_reflection_of_a_divider(resistance):
    # 1 V behind 50 ohm into a resistance at the port
    port = resistance / (50.0 + resistance)
    s11 = production.reflection({"v(port1)": np.array([complex(port, 0.0)])})
    assert s11 == pytest.approx((resistance - 50.0) / (resistance + 50.0), abs=1e-12)
    assert trim.input_resistance(s11) == pytest.approx(resistance, rel=1e-12)


def test_reflection_keeps_the_sign_of_a_reactance():
    impedance = complex(50.0, -30.0)
    port = impedance / (50.0 + impedance)
    s11 = production.reflection({"v(port1)": np.array([port])})
    assert s11.imag < 0
    assert s11 == pytest.approx((impedance - 50.0) / (impedance + 50.0), abs=1e-12)


def test_reflection_needs_the_port_voltage():
    with pytest.raises(ValueError):
        production.reflection({"v(load)": np.array([0.5 + 0j])})


def test_transmission_is_twice_the_load_voltage():
    assert production.transmission({"v(load)": np.array([complex(3.5, -1.0)])}) == pytest.approx(complex(7.0, -2.0))


def test_transmission_needs_the_load_voltage():
    with pytest.raises(ValueError):
        production.transmission({"v(port1)": np.array([0.5 + 0j])})
