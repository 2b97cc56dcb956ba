"""ngspice wrdata reader."""

import warnings

import numpy as np


def read_wrdata(path, names):
    """Return {name: (scale, values)} from a wrdata file written with one vector a name.

    Every vector takes two columns (its scale, then its value), in the order of names.
    A header line from `set wr_vecnames` is accepted as the first line.
    """
    names = list(names)
    if not names:
        raise ValueError("no signal names given")
    if len(set(names)) != len(names):
        raise ValueError(f"repeated signal names in {names}")
    columns = 2 * len(names)

    # Skip the optional header of scale and vector names
    with open(path) as handle:
        first = handle.readline().split()
    header = 0
    if first and not is_number(first[0]):
        if len(first) != columns or len(set(first[0::2])) != 1 or any(map(is_number, first)):
            raise ValueError(f"{path}:1: header has {len(first)} names, expected {columns}")
        header = 1

    # Parse every row, which fails on a short line or a stray character
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, dtype=float, comments=None, skiprows=header, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[0]} data rows, need at least 2")
    if data.shape[1] != columns:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {columns} for {names}")
    bad = np.nonzero(~np.all(np.isfinite(data), axis=1))[0]
    if len(bad):
        raise ValueError(f"{path}:{bad[0] + 1 + header}: NaN or infinity")

    result = {}
    for index, name in enumerate(names):
        scale = data[:, 2 * index]
        if np.any(np.diff(scale) < 0):
            raise ValueError(f"{path}: scale of {name} is not monotonic")
        result[name] = (scale, data[:, 2 * index + 1])
    return result


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
