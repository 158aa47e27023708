import math

import pytest

from rioquell import trim

ASCENDING = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]


@pytest.mark.parametrize(
    "shares, code",
    [
        (ASCENDING, 0),
        (ASCENDING[::-1], 7),
        ([9.0, 7.0, 5.0, 3.0, 4.0, 6.0, 8.0, 10.0], 3),
        ([10.0, 8.0, 6.0, 4.0, 5.0, 3.0, 7.0, 9.0], 5),
        ([5.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0, 5.0], 4),
        ([2.0, 9.0, 9.0, 9.0, 9.0, 9.0, 9.0, 2.0], 7),
        ([9.0, 9.0, 1.0, 9.0, 9.0, 9.0, 1.0, 9.0], 2),
        ([9.0, 9.0, 9.0, 1.0, 9.0, 1.0, 9.0, 9.0], 3),
        ([1.0, 9.0, 9.0, 9.0, 1.0, 9.0, 9.0, 9.0], 4),
        ([-1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], 0),
    ],
)
def test_best_code(shares, code):
    assert trim.best_code(shares) == code
    assert trim.best_code(dict(zip(range(8), shares))) == code
    assert trim.best_code(dict(reversed(list(enumerate(shares))))) == code


@pytest.mark.parametrize(
    "shares",
    [
        ASCENDING[:7],
        ASCENDING + [0.5],
        [math.nan] + ASCENDING[1:],
        ASCENDING[:3] + [float("nan")] + ASCENDING[4:],
        ASCENDING[:5] + [None] + ASCENDING[6:],
        {code: 1.0 for code in range(7)},
        {code: 1.0 for code in range(1, 9)},
    ],
)
def test_best_code_refuses_incomplete_shares(shares):
    with pytest.raises(ValueError):
        trim.best_code(shares)
    with pytest.raises(ValueError):
        trim.format_shares(shares)


def test_format_shares():
    text = trim.format_shares({7: 0.25, 6: 1, 5: 2.5, 4: 3.125, 3: 12.0, 2: 40.5, 1: 99.9994, 0: 0.0})
    assert text == (
        "share_code0_pct = 0.000\n"
        "share_code1_pct = 99.999\n"
        "share_code2_pct = 40.500\n"
        "share_code3_pct = 12.000\n"
        "share_code4_pct = 3.125\n"
        "share_code5_pct = 2.500\n"
        "share_code6_pct = 1.000\n"
        "share_code7_pct = 0.250\n"
    )




def reflection(resistance, reactance=0.0):
    impedance = complex(resistance, reactance)
    return (impedance - 50) / (impedance + 50)


@pytest.mark.parametrize("resistance", [30.0, 44.8, 50.0, 61.5])
def test_input_resistance_from_s11(resistance):
    assert trim.input_resistance(reflection(resistance, -12.0)) == pytest.approx(resistance, rel=1e-12)
    assert trim.input_resistance(reflection(resistance, 12.0)) == pytest.approx(resistance, rel=1e-12)


@pytest.mark.parametrize("name, reading, code", trim.PROCESSES)
def test_production_code_at_each_process_reading(name, reading, code):
    assert trim.production_process(reading)[0] == name
    assert trim.production_code(reflection(reading, -20.0)) == code


def test_production_code_on_each_side_of_a_boundary():
    readings = sorted(trim.PROCESSES, key=lambda process: process[1])
    for lower, upper in zip(readings, readings[1:]):
        boundary = (lower[1] + upper[1]) / 2
        assert trim.production_code(reflection(boundary - 0.1)) == lower[2]
        assert trim.production_code(reflection(boundary + 0.1)) == upper[2]


def test_production_codes_leave_a_code_either_side():
    # the codes either side of each production code must exist for a part read one code off
    for name, reading, code in trim.PROCESSES:
        assert code - 1 in trim.CODES and code + 1 in trim.CODES, name


@pytest.mark.parametrize("s11", [complex(math.nan, 0), 1.0, complex(0.8, 0.7), reflection(5.0), reflection(400.0)])
def test_production_code_refuses_a_garbled_reflection(s11):
    with pytest.raises(ValueError):
        trim.production_code(s11)


@pytest.mark.parametrize("code, offset, moved", [(4, 1, 5), (4, -1, 3), (0, 1, 1), (7, -1, 6), (5, 0, 5)])
def test_offset_code(code, offset, moved):
    assert trim.offset_code(code, offset) == moved


@pytest.mark.parametrize("code, offset", [(7, 1), (0, -1), (3, 5)])
def test_offset_code_refuses_to_leave_the_codes(code, offset):
    with pytest.raises(ValueError):
        trim.offset_code(code, offset)
