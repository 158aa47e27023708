import cmath
import math

CODES = range(8)
MID_CODE = 4
FIXED_UNITS = 3

# The code is aimed at the least NF that a part read one code off still meets every row with, and not at the
# least share, which holds at every code. A tester tells the process from the input resistance at mid-code, which
# the matching pair's transconductance sets. Each reading is the trim bench's rin_mid_ohm on the extracted netlist at
# the trim supply and temperature on that process, and each code the highest whose neighbours keep S11 at 1.2 GHz
# and S21 at the process's corners, and at tt the power, inside the specification (design notes, Production trim
# procedure).
PROCESSES = (("ff", 41.95, 6), ("tt", 47.37, 4), ("ss", 52.89, 5))
# a reading outside this range is not a working part on a matched fixture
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


def production_process(resistance):
    """The process whose reading at mid-code lies nearest the input resistance, as (name, reading, code). A
    resistance halfway between two readings goes to the process whose code is nearer mid-code."""
    low, high = RESISTANCE_RANGE
    if not (math.isfinite(resistance) and low <= resistance <= high):
        raise ValueError(f"input resistance of {resistance:.4g} ohm lies outside {low} to {high} ohm")
    return min(PROCESSES, key=lambda process: (abs(resistance - process[1]), abs(process[2] - MID_CODE)))


def production_code(s11):
    """Code for a part from its S11 at 400 MHz at mid-code."""
    return production_process(input_resistance(s11))[2]


def offset_code(code, offset):
    """A code a given number of steps from another, refused outside 0 to 7."""
    moved = code + offset
    if moved not in CODES:
        raise ValueError(f"code {code} moved by {offset} leaves the codes")
    return moved
