"""Reading of ngspice wrdata files."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A wrdata file that cannot be used as a measurement input."""


class Waveforms:
    """Uniformly sampled vectors on one time grid."""

    def __init__(self, time, columns, source="waveforms"):
        self.time = np.asarray(time, dtype=float)
        self.columns = {name: np.asarray(v, dtype=float) for name, v in columns.items()}
        self.source = str(source)

    @property
    def step(self):
        return float(self.time[1] - self.time[0])

    @property
    def names(self):
        return list(self.columns)

    def __contains__(self, name):
        return name in self.columns

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise WaveformError(
                f"{self.source}: no column {name!r}; it has {', '.join(self.columns)}"
            ) from None


def read_wrdata(path, names=None, step=None):
    """Read a wrdata file into a Waveforms object on a uniform grid.

    The deck must write it with wr_singlescale and wr_vecnames set, so that
    a header line of names is followed by rows of time and one value per
    vector.
    names, when given, lists the columns that must be present (for example
    "v(outp)"); only those are kept. step forces the grid spacing in seconds.
    Without it, a file whose samples already lie on a uniform grid keeps its
    samples, and any other file is interpolated onto a grid of its median
    step.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such wrdata file")

    with path.open() as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveformError(
                    f"{path}:{number}: {len(fields)} fields where the header names {len(header)}"
                )
            try:
                rows.append([float(x) for x in fields])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None

    if len(header) < 2:
        raise WaveformError(f"{path}: the header names no vector (was wr_vecnames set?)")
    if len(set(header)) != len(header):
        raise WaveformError(
            f"{path}: repeated names in the header (was wr_singlescale set?): {' '.join(header)}"
        )
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise WaveformError(f"{path}: {data[row, col]} in column {header[col]!r} at row {row + 2}")

    wanted = header[1:] if names is None else list(names)
    missing = [name for name in wanted if name not in header[1:]]
    if missing:
        raise WaveformError(
            f"{path}: no column {', '.join(map(repr, missing))}; it has {', '.join(header[1:])}"
        )

    time = data[:, 0]
    columns = {name: data[:, header.index(name)] for name in wanted}
    time, columns = to_uniform(time, columns, step, source=path)
    return Waveforms(time, columns, source=path)


def to_uniform(time, columns, step=None, source="waveforms"):
    """Return time and columns on a uniform grid starting at time[0].

    Samples that already sit on the grid are kept and only the time vector
    is replaced by the exact grid, because wrdata prints nine digits and
    the printed steps of a long run are not equal even after linearize.
    """
    time = np.asarray(time, dtype=float)
    columns = {name: np.asarray(v, dtype=float) for name, v in columns.items()}
    steps = np.diff(time)
    if (steps < 0).any():
        raise WaveformError(f"{source}: time runs backwards at sample {int(np.argmax(steps < 0)) + 1}")

    # repeated time points keep the later value
    keep = np.append(steps > 0, True)
    if not keep.all():
        time = time[keep]
        columns = {name: v[keep] for name, v in columns.items()}
    if len(time) < 2:
        raise WaveformError(f"{source}: fewer than two distinct time points")

    span = time[-1] - time[0]
    if step is None:
        count = len(time)
        grid_step = span / (count - 1)
        grid = time[0] + grid_step * np.arange(count)
        if _on_grid(time, grid, grid_step):
            return grid, columns
        grid_step = float(np.median(np.diff(time)))
    else:
        grid_step = float(step)
        if not grid_step > 0:
            raise WaveformError(f"{source}: step must be positive, not {step}")
        if len(time) == int(round(span / grid_step)) + 1:
            grid = time[0] + grid_step * np.arange(len(time))
            if _on_grid(time, grid, grid_step):
                return grid, columns

    count = int(np.floor(span / grid_step * (1 + 1e-12))) + 1
    grid = time[0] + grid_step * np.arange(count)
    return grid, {name: np.interp(grid, time, v) for name, v in columns.items()}


def _on_grid(time, grid, step):
    tolerance = 1e-3 * step + 1e-8 * np.abs(grid)
    return bool(np.all(np.abs(time - grid) <= tolerance))
