import cmath
import math

CODES = range(8)
MID_CODE = 4
FIXED_UNITS = 3

# The null of the matching pair's noise moves with the process, and so does the input resistance, through the
# matching pair's transconductance, while the ratio of the two signal paths in S21 hardly moves. The three
# constants are the least-squares line through the model bench's null_units against the trim bench's
# rin_mid_ohm at tt, ss and ff, both on the extracted netlist (`signoff run signoff/rioquell.toml`, design
# notes, Production trim procedure). On the extracted netlist the model's own input resistance reads about 0.8 ohm
# below the trim bench's, since its blocks are schematics, so the line is fitted to what the tester reads.
NULL_UNITS = 6.641
NULL_RESISTANCE = 46.04
UNITS_PER_OHM = 0.314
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


def production_null(resistance):
    """Units at the noise null, predicted from the input resistance at mid-code."""
    low, high = RESISTANCE_RANGE
    if not (math.isfinite(resistance) and low <= resistance <= high):
        raise ValueError(f"input resistance of {resistance:.4g} ohm lies outside {low} to {high} ohm")
    return NULL_UNITS + UNITS_PER_OHM * (resistance - NULL_RESISTANCE)


def nearest_code(null):
    """Code nearest the null in units, clipped to 0 to 7. A null halfway between two codes goes to the one
    nearer mid-code 4."""
    position = null - FIXED_UNITS
    if not math.isfinite(position):
        raise ValueError(f"null at {null} units")
    lower = math.floor(position)
    if position - lower == 0.5:
        code = min(lower, lower + 1, key=lambda candidate: abs(candidate - MID_CODE))
    else:
        code = round(position)
    return min(max(code, CODES[0]), CODES[-1])


def production_code(s11):
    """Code for a part from its S11 at 400 MHz at mid-code."""
    return nearest_code(production_null(input_resistance(s11)))


def offset_code(code, offset):
    """A code a given number of steps from another, refused outside 0 to 7."""
    moved = code + offset
    if moved not in CODES:
        raise ValueError(f"code {code} moved by {offset} leaves the codes")
    return moved
