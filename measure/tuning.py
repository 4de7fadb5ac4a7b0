import numpy as np

from .waves import MeasureError


def band_spans(points):
    """{band: (lowest, highest)} frequency reached by each band over its tuning points."""
    spans = {}
    for band, _, frequency in points:
        if not np.isfinite(frequency):
            raise MeasureError(f"band {band} has a tuning point with no frequency")
        low, high = spans.get(band, (frequency, frequency))
        spans[band] = (min(low, frequency), max(high, frequency))
    if not spans:
        raise MeasureError("no tuning points")
    return spans


def coverage(points, centre):
    """The continuous span, from the union of the bands' spans, that holds centre."""
    spans = sorted(band_spans(points).values())
    merged = [list(spans[0])]
    for low, high in spans[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= centre <= high:
            return low, high
    raise MeasureError(f"no band reaches {centre:g}; spans are {', '.join(f'{low:g} to {high:g}' for low, high in merged)}")


def least_in_range(frequencies, values, low, high):
    """The least value among points whose frequency lies from low to high."""
    frequencies, values = np.asarray(frequencies, float), np.asarray(values, float)
    inside = (frequencies >= low) & (frequencies <= high)
    if not inside.any():
        raise MeasureError(f"no tuning point lies from {low:g} to {high:g}")
    if not np.all(np.isfinite(values[inside])):
        raise MeasureError("a point in range has no value")
    return float(values[inside].min())
