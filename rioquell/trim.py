import cmath
import math

CODES = range(8)
MID_CODE = 4
FIXED_UNITS = 3

# The code is aimed at the least NF that a part read one code off still meets every row with, and not at the
# least share, which holds at every code. A tester reads S21 and the input resistance at mid-code. S21 moves by
# under 0.05 dB with the passives and by 0.44 dB from tt to ss, so it tells a slow part whatever its passives. The
# input resistance does not, since R_F moves it as much as the matching pair's transconductance does, and a slow
# part with low-resistance passives reads near tt's. A part whose gain the rule does not find slow takes the code
# of the process whose input resistance lies nearest. Each reading is the trim bench's s21_code4_db and rin_mid_ohm
# on the extracted netlist at the trim supply and temperature at the process's sign-off corners, and each code the
# highest whose neighbours keep S11 at 1.2 GHz and S21 at those corners, and at tt the power, inside the
# specification (design notes, Production trim procedure).
PROCESSES = (("ff", 17.41, 41.99, 6), ("tt", 16.90, 47.40, 4), ("ss", 16.46, 52.90, 5))
SLOW = "ss"
# readings outside these ranges are not a working part on a matched fixture
GAIN_RANGE = (6.0, 30.0)
RESISTANCE_RANGE = (25.0, 100.0)


def _shares_by_code(shares):
    if not isinstance(shares, dict):
        shares = list(shares)
        if len(shares) != len(CODES):
            raise ValueError(f"need {len(CODES)} shares, got {len(shares)}")
        shares = dict(enumerate(shares))
    if set(shares) != set(CODES):
        raise ValueError(f"shares are for codes {sorted(shares)}, need {list(CODES)}")
    bad = [code for code in CODES if shares[code] is None or not math.isfinite(shares[code])]
    if bad:
        raise ValueError(f"share is missing, NaN or infinite at codes {bad}")
    return {code: float(shares[code]) for code in CODES}


def best_code(shares):
    """Code with the least share; a tie goes to the code nearer mid-code 4, then the lower code."""
    values = _shares_by_code(shares)
    return min(CODES, key=lambda code: (values[code], abs(code - MID_CODE), code))


def format_shares(shares):
    """One `share_codeN_pct = value` line per code, shares given in percent."""
    values = _shares_by_code(shares)
    return "".join(f"share_code{code}_pct = {values[code]:.3f}\n" for code in CODES)


def units(code):
    return FIXED_UNITS + code


def input_resistance(s11, reference=50.0):
    """Real part of the impedance that S11 shows at the fixture's reference plane."""
    s11 = complex(s11)
    if not cmath.isfinite(s11) or abs(s11) >= 1:
        raise ValueError(f"S11 of {s11:.4g} is not a passive port's reflection")
    return (reference * (1 + s11) / (1 - s11)).real


def gain_db(s21):
    """Magnitude of S21 in dB."""
    s21 = complex(s21)
    if not cmath.isfinite(s21) or s21 == 0:
        raise ValueError(f"S21 of {s21:.4g} is not a transmission")
    return 20 * math.log10(abs(s21))


def _nearest(processes, reading, index):
    return min(processes, key=lambda process: (abs(reading - process[index]), abs(process[3] - MID_CODE)))


def production_process(gain, resistance):
    """The process, as (name, gain, resistance, code), that the rule reads from S21 in dB and the input resistance
    at mid-code. A part is slow where its gain lies nearest the slow process's, and otherwise takes the process
    whose resistance lies nearest. A reading halfway between two goes to the process whose code is nearer
    mid-code."""
    for value, (low, high), what in ((gain, GAIN_RANGE, "S21 of {:.4g} dB"),
                                     (resistance, RESISTANCE_RANGE, "input resistance of {:.4g} ohm")):
        if not (math.isfinite(value) and low <= value <= high):
            raise ValueError(f"{what.format(value)} lies outside {low} to {high}")
    by_gain = _nearest(PROCESSES, gain, 1)
    if by_gain[0] == SLOW:
        return by_gain
    return _nearest(PROCESSES, resistance, 2)


def production_code(s11, s21):
    """Code for a part from its S11 and S21 at 400 MHz at mid-code."""
    return production_process(gain_db(s21), input_resistance(s11))[3]


def offset_code(code, offset):
    """A code a given number of steps from another, refused outside 0 to 7."""
    moved = code + offset
    if moved not in CODES:
        raise ValueError(f"code {code} moved by {offset} leaves the codes")
    return moved
