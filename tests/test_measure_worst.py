import math

import pytest

from measure.worst import worst


@pytest.mark.parametrize("values", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_min_row_picks_the_lowest(values):
    assert worst(values, "min") == ("a", 1.0)
    assert worst(values, {"min": 0.5}) == ("a", 1.0)


@pytest.mark.parametrize("values", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_max_row_picks_the_highest(values):
    assert worst(values, "max") == ("b", 2.0)
    assert worst(values, {"max": 4.0}) == ("b", 2.0)


def test_mapping_of_corners():
    values = {"tt": 13.1, "ss_hot": 11.4, "ss_cold": 12.2, "ff_cold": 14.0}
    assert worst(values, "min") == ("ss_hot", 11.4)
    assert worst(values, "max") == ("ff_cold", 14.0)


@pytest.mark.parametrize("values, expected", [
    ([("a", 9.0), ("b", 11.8)], ("b", 11.8)),
    ([("b", 11.8), ("a", 9.0)], ("b", 11.8)),
    ([("a", 8.1), ("b", 11.8)], ("a", 8.1)),
    ([("b", 11.8), ("a", 8.1)], ("a", 8.1)),
    ([("a", 7.5), ("b", 12.2)], ("a", 7.5)),
    ([("b", 12.2), ("a", 7.5)], ("a", 7.5)),
    ([("a", 10.0), ("b", 12.6)], ("b", 12.6)),
])
def test_two_sided_row(values, expected):
    row = {"name": "gain_step", "figure": "sp.gain_step_db", "min": 8, "max": 12, "unit": "dB"}
    assert worst(values, row) == expected


def test_tie_keeps_the_first_corner():
    assert worst([("a", 1.0), ("b", 1.0)], "min") == ("a", 1.0)
    assert worst([("b", 1.0), ("a", 1.0)], "min") == ("b", 1.0)


@pytest.mark.parametrize("values, limit, error", [
    ([], "min", ValueError),
    ([("a", math.nan)], "min", ValueError),
    ([("a", 1.0)], "typ", ValueError),
    ([("a", 1.0)], {"unit": "dB"}, ValueError),
    ([("a", 1.0)], {"min": 3, "max": 2}, ValueError),
    ([("a", 1.0)], 3.0, TypeError),
])
def test_bad_requests(values, limit, error):
    with pytest.raises(error):
        worst(values, limit)
