import numpy as np

from rioquell import rf
from rioquell.raw import plot_named
from rioquell.spice import s_matrix

PAD = 150e-15
RIPPLE_FREQUENCIES = (1e6, 10e6, 100e6)
RIPPLE_FIGURES = ("psrr_1m_db", "psrr_10m_db", "psrr_100m_db")


def pad():
    """A bond pad from in to ground, empty until pad_lines fills it, so that one deck runs with and without it."""
    return "CPAD in 0 0"


def pad_lines():
    return [f"alter CPAD {PAD:.6g}"]


def edge_lines(label, frequency):
    """An S-parameter run at the band's upper edge alone, which a sweep by decades stops short of."""
    return [f"sp lin 1 {frequency:g} {frequency:g}", f"write {{raw:{label}}} all", "destroy all"]


def ripple_lines(label):
    """Control lines of a supply rejection run, with the RF source quiet and a unit signal on vdd. They go last in
    a deck, since they leave both sources so."""
    return ["alter VSOURCE acmag=0", "alter VDD acmag=1",
            f"ac dec 1 {RIPPLE_FREQUENCIES[0]:g} {RIPPLE_FREQUENCIES[-1]:g}",
            f"write {{raw:{label}}} v(load) v(vdd)"]


def ripple_figures(plots):
    """Gain in dB from vdd to the load at each ripple frequency, by figure name."""
    vectors = plot_named(plots, "ac").vectors
    missing = [name for name in ("frequency", "v(load)", "v(vdd)") if name not in vectors]
    if missing:
        raise ValueError(f"supply rejection plot lacks {', '.join(missing)}")
    gains = rf.supply_gain_db(np.real(np.asarray(vectors["frequency"])), vectors["v(load)"], vectors["v(vdd)"],
                              RIPPLE_FREQUENCIES)
    return dict(zip(RIPPLE_FIGURES, gains))


def sweep_max(plots, edge, measure, band):
    """Greatest of measure(S) in the band over a sweep and its edge run together."""
    vectors = [plot_named(found, "sp").vectors for found in (plots, edge)]
    frequency = np.concatenate([np.real(np.asarray(found["frequency"])) for found in vectors])
    values = np.concatenate([measure(s_matrix(found)) for found in vectors])
    return rf.band_max(frequency, values, band)


def figures(plots, band):
    """S12 and S22 at the code, S11 with the pad, and the supply rejection, from the plots by their labels."""
    return {
        "s12_max_db": sweep_max(plots["sp"], plots["sp_edge"], rf.s12_db, band),
        "s22_max_db": sweep_max(plots["sp"], plots["sp_edge"], rf.s22_db, band),
        "s11_pad_max_db": sweep_max(plots["pad"], plots["pad_edge"], rf.s11_db, band),
        **ripple_figures(plots["ripple"]),
    }
