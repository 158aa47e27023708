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


def transmission(gain):
    return 10 ** (gain / 20)


@pytest.mark.parametrize("name, gain, resistance, code", trim.PROCESSES)
def test_production_code_at_each_process_reading(name, gain, resistance, code):
    assert trim.production_process(gain, resistance)[0] == name
    assert trim.production_code(reflection(resistance, -20.0), transmission(gain)) == code


def test_slow_gain_gives_the_slow_code_whatever_the_resistance():
    # the case of a slow part with low-resistance passives, whose input resistance reads near the typical part's
    slow = next(process for process in trim.PROCESSES if process[0] == trim.SLOW)
    for _, _, resistance, _ in trim.PROCESSES:
        assert trim.production_process(slow[1], resistance) == slow
        assert trim.production_process(slow[1], resistance - 1.0) == slow


def test_slow_part_with_low_resistance_passives_reads_slow():
    # the trim bench's readings on the extracted netlist with ss transistors and bcs passives, which the input
    # resistance alone read as tt
    assert trim.production_process(16.418, 46.29)[0] == "ss"


def test_gain_not_slow_leaves_the_code_to_the_resistance():
    gains = sorted(process[1] for process in trim.PROCESSES)
    slow = next(process for process in trim.PROCESSES if process[0] == trim.SLOW)
    others = [process for process in trim.PROCESSES if process[0] != trim.SLOW]
    above = min(gain for gain in gains if gain > slow[1])
    for process in trim.PROCESSES:
        found = trim.production_process((slow[1] + above) / 2 + 0.01, process[2])
        assert found == process
    for process in others:
        assert trim.production_process(process[1], process[2]) == process


def test_slow_boundary_lies_halfway_between_gains():
    slow = next(process for process in trim.PROCESSES if process[0] == trim.SLOW)
    above = min((process for process in trim.PROCESSES if process[1] > slow[1]), key=lambda process: process[1])
    boundary = (slow[1] + above[1]) / 2
    assert trim.production_process(boundary - 0.01, above[2])[0] == trim.SLOW
    assert trim.production_process(boundary + 0.01, above[2])[0] == above[0]


def test_production_code_on_each_side_of_a_resistance_boundary():
    # a gain well above the slow process's, so that the resistance decides
    gain = max(process[1] for process in trim.PROCESSES)
    readings = sorted(trim.PROCESSES, key=lambda process: process[2])
    for lower, upper in zip(readings, readings[1:]):
        boundary = (lower[2] + upper[2]) / 2
        assert trim.production_code(reflection(boundary - 0.1), transmission(gain)) == lower[3]
        assert trim.production_code(reflection(boundary + 0.1), transmission(gain)) == upper[3]


def test_production_codes_leave_a_code_either_side():
    # the codes either side of each production code must exist for a part read one code off
    for name, _, _, code in trim.PROCESSES:
        assert code - 1 in trim.CODES and code + 1 in trim.CODES, name


@pytest.mark.parametrize("s11", [complex(math.nan, 0), 1.0, complex(0.8, 0.7), reflection(5.0), reflection(400.0)])
def test_production_code_refuses_a_garbled_reflection(s11):
    with pytest.raises(ValueError):
        trim.production_code(s11, transmission(16.9))


@pytest.mark.parametrize("s21", [complex(math.nan, 0), 0.0, transmission(1.0), transmission(40.0),
                                 complex(math.inf, 1.0)])
def test_production_code_refuses_a_garbled_transmission(s21):
    with pytest.raises(ValueError):
        trim.production_code(reflection(47.4), s21)


@pytest.mark.parametrize("code, offset, moved", [(4, 1, 5), (4, -1, 3), (0, 1, 1), (7, -1, 6), (5, 0, 5)])
def test_offset_code(code, offset, moved):
    assert trim.offset_code(code, offset) == moved


@pytest.mark.parametrize("code, offset", [(7, 1), (0, -1), (3, 5)])
def test_offset_code_refuses_to_leave_the_codes(code, offset):
    with pytest.raises(ValueError):
        trim.offset_code(code, offset)
