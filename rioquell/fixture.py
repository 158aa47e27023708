import numpy as np

from rioquell import rf
from rioquell.raw import plot_named
from rioquell.spice import s_matrix

PAD = 150e-15
# the pads that the trim bench tries at in, for the largest that keeps S11 within its limit
PADS = (0.0, 50e-15, 80e-15, 100e-15, 120e-15, 150e-15)
PAD_LIMIT_DB = -8.0
# pad_max_ff when no pad of the list, not even none, keeps S11 within its limit
NO_PAD = -1.0
# the DC block between port 1 and in, CBLOCKIN of spice.source_and_load
BLOCK = 1e-9
# the pad S11 that the trim bench computes from S11 without a pad, against the one that it simulates with it
PAD_AGREEMENT_DB = 0.001
RIPPLE_FREQUENCIES = (1e6, 10e6, 100e6)
RIPPLE_FIGURES = ("psrr_1m_db", "psrr_10m_db", "psrr_100m_db")


def pad():
    """A bond pad from in to ground, empty until pad_lines fills it, so that one deck runs with and without it."""
    return "CPAD in 0 0"


def pad_lines():
    return [f"alter CPAD {PAD:.6g}"]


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


def sweep_max(plots, label, measure, sweep):
    """Greatest of measure(S) over the band of `sweep`, from its runs labelled `label` and its edge run."""
    vectors = sweep.join_plots(plots, label, "sp")
    return rf.band_max(vectors["frequency"], measure(s_matrix(vectors)), sweep)


def with_pad(frequency, s11, pad, block=BLOCK, z0=50.0):
    """S11 at port 1 with a capacitance `pad` from in to ground, from S11 without it, where the port sees in
    through the DC block `block`: the pad's admittance adds to in's behind the block's impedance."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    s11 = np.asarray(s11, dtype=complex)
    node = z0 * (1 + s11) / (1 - s11) - 1 / (1j * omega * block)
    port = 1 / (1 / node + 1j * omega * pad) + 1 / (1j * omega * block)
    return (port - z0) / (port + z0)


def pad_max(frequency, s11, sweep, pads=PADS, limit=PAD_LIMIT_DB):
    """The largest pad of `pads` with which S11 stays at or below `limit` over the band, NO_PAD if none does, and
    the greatest S11 in dB with each pad."""
    worst = {pad: rf.band_max(frequency, 20 * np.log10(np.abs(with_pad(frequency, s11, pad))), sweep)
             for pad in pads}
    kept = [pad for pad, value in worst.items() if value <= limit]
    return (max(kept) if kept else NO_PAD), worst


def figures(plots, sweep):
    """S12 and S22 at the code, S11 with the pad, the largest pad of the list that keeps S11 within its limit,
    and the supply rejection, from the plots by their labels. The pads of the list are applied to S11 without a
    pad, and the one simulated with a pad must agree with it."""
    bare = sweep.join_plots(plots, "sp", "sp")
    padded = sweep.join_plots(plots, "pad", "sp")
    frequency = bare["frequency"]
    if not np.allclose(padded["frequency"], frequency, rtol=1e-9, atol=0):
        raise ValueError("the runs with and without the pad have different frequencies")
    s11 = s_matrix(bare)[:, 0, 0]
    simulated = rf.s11_db(s_matrix(padded))
    computed = 20 * np.log10(np.abs(with_pad(frequency, s11, PAD)))
    error = float(np.max(np.abs(computed - simulated)))
    if not error <= PAD_AGREEMENT_DB:
        raise ValueError(f"S11 with the pad computed from S11 without it differs from the simulated one by "
                         f"{error:.4f} dB, more than {PAD_AGREEMENT_DB} dB")
    largest, worst = pad_max(frequency, s11, sweep)
    return {
        "s12_max_db": sweep_max(plots, "sp", rf.s12_db, sweep),
        "s22_max_db": sweep_max(plots, "sp", rf.s22_db, sweep),
        "s11_pad_max_db": rf.band_max(frequency, simulated, sweep),
        "pad_max_ff": 1e15 * largest if largest != NO_PAD else NO_PAD,
        # the ends of the list are s11_max_db and s11_pad_max_db
        **{f"s11_pad{1e15 * pad:.0f}ff_max_db": value for pad, value in worst.items() if pad not in (0.0, PAD)},
        **ripple_figures(plots["ripple"]),
    }
