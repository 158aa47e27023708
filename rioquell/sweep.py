import math
from dataclasses import dataclass

import numpy as np

from rioquell.raw import plot_named

POINTS_PER_DECADE = 40
# the grids' neighbours lie 6 % apart, and ngspice lands an edge within 1e-14
RTOL = 1e-6


# ngspice 45 ends an sp or .noise sweep by decades at the last grid point not past its stop, stretches an .ac
# sweep to end on it, and runs only the start of a lin 2 sweep, so the edges a grid lacks are run on their own.
@dataclass(frozen=True)
class Sweep:
    """A band from `low` to `high` in Hz, swept by decades over `span`, the band itself unless a wider span is
    given, with the band's edges that the grid lacks run as their own points."""

    low: float
    high: float
    per_decade: int = POINTS_PER_DECADE
    span: tuple = None

    def __post_init__(self):
        start, stop = self.sweep_span
        if not (0 < start <= self.low < self.high <= stop and all(map(math.isfinite, (start, stop)))):
            raise ValueError(f"band {self.low:g} to {self.high:g} Hz does not lie in a sweep from {start:g} to "
                             f"{stop:g} Hz")
        if not (isinstance(self.per_decade, int) and self.per_decade > 0):
            raise ValueError(f"{self.per_decade!r} points a decade is not a whole number above zero")

    @property
    def band(self):
        return self.low, self.high

    @property
    def sweep_span(self):
        return self.span or (self.low, self.high)

    def grid(self):
        """The frequencies of an ngspice sp or .noise sweep by decades over the span: the start times whole steps
        of a decade's per_decade-th root, up to the last not past the stop."""
        start, stop = self.sweep_span
        steps = math.floor(self.per_decade * math.log10(stop / start) + RTOL)
        return start * 10.0 ** (np.arange(steps + 1) / self.per_decade)

    def missing(self):
        """The band's edges that the decade grid does not hold."""
        grid = self.grid()
        return [edge for edge in self.band if not np.any(np.abs(grid - edge) <= RTOL * edge)]

    def labels(self, label):
        """Labels of the raw files of the sweep and of its edge run, if it has one."""
        return [label, f"{label}_edge"] if self.missing() else [label]

    def lines(self, command, label, tail="", select=(), write="all"):
        """Control lines that run `command` (such as `sp` or `noise v(load) VSOURCE`) by decades over the span and
        then at the edges that the grid lacks, one edge by `lin 1`, both by `lin 3`, since `lin 2` holds its start
        alone. Each run writes `write` to {raw:LABEL} after the `select` lines, which `tail` follows on the command
        line, such as the points per summary of .noise."""
        start, stop = self.sweep_span
        runs = [(label, f"dec {self.per_decade} {start:.12g} {stop:.12g}")]
        missing = self.missing()
        if len(missing) == 1:
            runs.append((f"{label}_edge", f"lin 1 {missing[0]:.12g} {missing[0]:.12g}"))
        elif missing:
            runs.append((f"{label}_edge", f"lin 3 {self.low:.12g} {self.high:.12g}"))
        lines = []
        for name, points in runs:
            lines += [f"{command} {points}{tail}", *select, f"write {{raw:{name}}} {write}", "destroy all"]
        return lines

    def inside(self, frequency):
        """Which of the frequencies lie in the band, after refusing a sweep that lacks a point at either edge."""
        frequency = np.asarray(frequency, dtype=float)
        if frequency.ndim != 1 or not np.all(np.isfinite(frequency)):
            raise ValueError(f"need one-dimensional finite frequencies, got shape {frequency.shape}")
        lacking = [edge for edge in self.band if not np.any(np.abs(frequency - edge) <= RTOL * edge)]
        if lacking:
            found = f"{frequency.min():.7g} to {frequency.max():.7g} Hz" if len(frequency) else "no points"
            raise ValueError(f"sweep of {found} lacks the band's edge at {', '.join(f'{e:g}' for e in lacking)} Hz")
        return (frequency >= self.low * (1 - RTOL)) & (frequency <= self.high * (1 + RTOL))

    def join(self, parts):
        """One sweep over the band from the vectors of a sweep and its edge run, each a dict of vectors with its
        `frequency`: the points in the band, in rising frequency, one at each frequency, so that the first and last
        are the band's edges. Raises ValueError for a part that lacks a vector of another, or for a sweep that lacks
        an edge."""
        parts = list(parts)
        if not parts or any("frequency" not in part for part in parts):
            raise ValueError("a part of the sweep has no frequency")
        names = set(parts[0])
        if any(set(part) != names for part in parts):
            raise ValueError("the parts of the sweep hold different vectors")
        frequency = np.concatenate([np.real(np.atleast_1d(np.asarray(part["frequency"]))) for part in parts])
        vectors = {}
        for name in names:
            values = [np.atleast_1d(np.asarray(part[name])) for part in parts]
            if any(len(value) != len(np.atleast_1d(part["frequency"])) for value, part in zip(values, parts)):
                raise ValueError(f"vector {name} is not as long as its frequencies")
            vectors[name] = np.concatenate(values)
        inside = self.inside(frequency)
        order = np.argsort(frequency[inside], kind="stable")
        chosen = np.flatnonzero(inside)[order]
        # an edge that the grid holds and an edge run at the same point count once
        kept = [chosen[0]] + [index for previous, index in zip(chosen, chosen[1:])
                              if frequency[index] - frequency[previous] > RTOL * frequency[index]]
        joined = {name: value[kept] for name, value in vectors.items()}
        joined["frequency"] = frequency[kept]
        return joined

    def join_plots(self, plots, label, start):
        """The joined vectors of the plot whose name begins with `start` in each raw file of the sweep labelled
        `label`, from a mapping of labels to the plots of their files."""
        missing = [name for name in self.labels(label) if name not in plots]
        if missing:
            raise ValueError(f"the sweep {label} has no run {', '.join(missing)}")
        return self.join(plot_named(plots[name], start).vectors for name in self.labels(label))


# the project's bands: S21 and S11, spot NF, and the stability factors of the sp bench
RF = Sweep(50e6, 1.2e9)
NF = Sweep(100e6, 1e9)
STABILITY = Sweep(10e6, 10e9)
