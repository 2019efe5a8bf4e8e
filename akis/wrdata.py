"""Reading of ngspice wrdata files: for each vector its scale, then its value (one number if real,
two if complex), all on one row for each point."""

import numpy as np


def read(text, count, width, error, points, scale):
    """The data of count vectors of width numbers each (scale included), as an array of rows.

    Every vector must share the scale in column 0; `points` and `scale` name the rows and the scale in
    messages, and `error` is the exception class of the caller.
    """
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != width * count:
            raise error(f"expected {width * count} numbers a row, found {len(words)}: {line[:60]!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise error(f"cannot read row: {line[:60]!r}") from None
    if len(rows) < 2:
        raise error(f"fewer than two {points}")
    data = np.array(rows)
    for column in range(1, count):
        if not np.allclose(data[:, width * column], data[:, 0]):
            raise error(f"the vectors do not share one {scale} scale")
    return data
