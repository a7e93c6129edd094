#!/usr/bin/env python3
"""Reader for ngspice wrdata files."""

import numpy


def read(path, vectors=None):
    """A (time, value) column pair for each vector, in the order written; returns time and the values.

    Every pair must share its time column. With vectors given, the file must hold exactly that many.
    """
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise ValueError(f"{path}: {data.shape[1]} columns, not time/value pairs")
    if vectors is not None and data.shape[1] != 2 * vectors:
        raise ValueError(f"{path}: {data.shape[1] // 2} vectors, expected {vectors}")
    time_s = data[:, 0]
    if any(not numpy.array_equal(data[:, column], time_s) for column in range(2, data.shape[1], 2)):
        raise ValueError(f"{path}: the vectors were written on different time points")
    return time_s, [data[:, column] for column in range(1, data.shape[1], 2)]
