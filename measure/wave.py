# ----------------------------------------------------------------------------
# wave.py   Reader for ngspice wrdata files
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time column and a dict of the other columns by vector name.
    Raises ValueError on a missing, empty or garbled file.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0].split()
    if len(names) < 2:
        raise ValueError(f"{path}: header holds no signal names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated name in header")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")

    widths = {len(line.split()) for line in lines[1:]}
    if widths != {len(names)}:
        raise ValueError(f"{path}: rows of {sorted(widths)} columns, header has {len(names)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line ({error})") from error
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    # ngspice writes a breakpoint twice; the later sample holds the new value
    t = data[:, 0]
    step = np.diff(t)
    if np.any(step < 0):
        raise ValueError(f"{path}: time not increasing")
    data = data[np.append(step > 0, True)]
    t = data[:, 0]

    columns = {name: data[:, index] for index, name in enumerate(names) if index > 0}
    return t, columns
