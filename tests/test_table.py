import pytest

from imad.table import TableError, bilinear

INDEX_1 = [0.1, 0.2, 0.5]
INDEX_2 = [1.0, 3.0, 7.0]
# f(x, y) = 2 + 3x + 5y + 7xy is exact under bilinear interpolation, and every corner differs
VALUES = [[2 + 3 * x + 5 * y + 7 * x * y for y in INDEX_2] for x in INDEX_1]


def exact(x, y):
    return 2 + 3 * x + 5 * y + 7 * x * y


@pytest.mark.parametrize("x, y", [
    (0.15, 2.0),   # off the grid in both axes, first interval
    (0.35, 5.5),   # last interval of both axes
    (0.2, 6.0),    # on a slew, between loads of the last interval
    (0.45, 3.0),   # between slews of the last interval, on a load
    (0.5, 7.0),    # last corner
])
def test_bilinear_off_grid(x, y):
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(exact(x, y), rel=1e-12)


def test_bilinear_hand_value():
    # corners of the last cell: 21.8, 47.4 at x=0.2 and 29.0, 63.0 at x=0.5; u = 0.5, v = 0.75
    expected = 0.5 * 0.25 * 21.8 + 0.5 * 0.25 * 29.0 + 0.5 * 0.75 * 47.4 + 0.5 * 0.75 * 63.0
    assert expected == pytest.approx(47.75)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.35, 6.0) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("x, y", [(0.0999, 2.0), (0.5001, 2.0), (0.3, 0.999), (0.3, 7.001)])
def test_outside_the_table_raises(x, y):
    with pytest.raises(TableError, match="outside"):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


def test_garbled_table_raises():
    with pytest.raises(TableError, match="shape"):
        bilinear(INDEX_1, INDEX_2, VALUES[:2], 0.3, 2.0)
    with pytest.raises(TableError, match="increasing"):
        bilinear([0.1, 0.1, 0.5], INDEX_2, VALUES, 0.3, 2.0)
