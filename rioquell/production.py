import numpy as np

from rioquell import operating, trim
from rioquell.raw import plot_named
from rioquell.spice import TRIM_SUPPLY, TRIM_TEMP, lna_fixture

READING_FREQUENCY = 400e6


def reflection(vectors):
    """S11 from an .ac run of the noise fixture, where 1 V behind 50 ohm makes S11 twice the port voltage less one."""
    if "v(port1)" not in vectors:
        raise ValueError("the run saved no v(port1)")
    return 2 * complex(np.asarray(vectors["v(port1)"])[0]) - 1


def transmission(vectors):
    """S21 from an .ac run of the noise fixture, where 1 V behind 50 ohm into a 50 ohm load makes S21 twice the load
    voltage."""
    if "v(load)" not in vectors:
        raise ValueError("the run saved no v(load)")
    return 2 * complex(np.asarray(vectors["v(load)"])[0])


def mid_code_reading(run, name):
    """S11 and S21 at 400 MHz at mid-code at the trim supply and temperature, which the production procedure reads."""
    state = operating.held_state(run, trim.MID_CODE, TRIM_SUPPLY, TRIM_TEMP, f"{name}_held")
    body = "\n".join([
        lna_fixture(trim.MID_CODE, TRIM_SUPPLY, TRIM_TEMP), operating.nodeset(state),
        ".control", "set filetype=binary",
        *operating.op_lines("op"),
        f"ac lin 1 {READING_FREQUENCY} {READING_FREQUENCY}",
        "write {raw:ac} v(port1) v(load)",
        ".endc",
    ])
    plots = run.simulate(name, body, temp=TRIM_TEMP)
    operating.check_plots(plots, ["op"], state, TRIM_SUPPLY)
    vectors = plot_named(plots["ac"], "ac").vectors
    return reflection(vectors), transmission(vectors)
