import pytest

from measure import tuning
from measure.waves import MeasureError

BANDS = [(0, 0.0, 39.4), (0, 1.2, 41.4), (1, 0.0, 38.2), (1, 1.2, 40.0), (2, 0.0, 37.0), (2, 1.2, 38.7), (3, 0.0, 36.0), (3, 1.2, 37.6)]


def test_coverage_joins_overlapping_bands():
    assert tuning.coverage(BANDS, 38.5) == (36.0, 41.4)


def test_coverage_in_either_order():
    assert tuning.coverage(list(reversed(BANDS)), 38.5) == (36.0, 41.4)


def test_coverage_stops_at_a_gap():
    gapped = [point for point in BANDS if point[0] != 2]
    assert tuning.coverage(gapped, 38.5) == (38.2, 41.4)
    assert tuning.coverage(gapped, 37.0) == (36.0, 37.6)


def test_coverage_misses_centre():
    with pytest.raises(MeasureError):
        tuning.coverage([(0, 0.0, 39.4), (0, 1.2, 41.4)], 38.5)


def test_coverage_rejects_missing_frequency():
    with pytest.raises(MeasureError):
        tuning.coverage([(0, 0.0, float("nan")), (0, 1.2, 41.4)], 40.0)
    with pytest.raises(MeasureError):
        tuning.coverage([], 38.5)


def test_least_in_range_both_orders():
    assert tuning.least_in_range([37.9, 38.2, 38.8, 39.1], [-5.0, 2.0, 1.0, -4.0], 38.0, 39.0) == 1.0
    assert tuning.least_in_range([39.1, 38.8, 38.2, 37.9], [-4.0, 1.0, 2.0, -5.0], 38.0, 39.0) == 1.0


def test_least_in_range_needs_a_point():
    with pytest.raises(MeasureError):
        tuning.least_in_range([37.0, 40.0], [1.0, 2.0], 38.0, 39.0)
