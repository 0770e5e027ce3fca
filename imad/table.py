import bisect


class TableError(Exception):
    pass


def interval(index, value):
    """(position, fraction) of a value in an index, the last interval holding its upper end."""
    if len(index) < 2:
        raise TableError("an index needs at least two values")
    if any(b <= a for a, b in zip(index, index[1:])):
        raise TableError(f"index is not strictly increasing: {index}")
    if not index[0] <= value <= index[-1]:
        raise TableError(f"{value} lies outside the index {index[0]} to {index[-1]}")
    position = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
    low, high = index[position], index[position + 1]
    return position, (value - low) / (high - low)


def bilinear(index_1, index_2, values, x, y):
    """Liberty table lookup inside the table: rows follow index_1, columns index_2."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError("table shape does not match its index")
    i, u = interval(index_1, x)
    j, v = interval(index_2, y)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
