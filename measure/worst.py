import math
from collections.abc import Mapping


def bounds(limit):
    if isinstance(limit, str):
        if limit not in ("min", "max"):
            raise ValueError(f"limit must be 'min' or 'max', not {limit!r}")
        return (0.0, None) if limit == "min" else (None, 0.0)
    if isinstance(limit, Mapping):
        low, high = limit.get("min"), limit.get("max")
        if low is None and high is None:
            raise ValueError("limit has neither min nor max")
        for bound in (low, high):
            if bound is not None and not math.isfinite(bound):
                raise ValueError(f"limit bound {bound!r} is not finite")
        if low is not None and high is not None and low > high:
            raise ValueError(f"limit min {low} is above max {high}")
        return low, high
    raise TypeError(f"limit must be 'min', 'max' or a mapping with min and max, not {limit!r}")


def margin(value, low, high):
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins)


def worst(values, limit):
    if isinstance(values, Mapping):
        pairs = list(values.items())
    else:
        pairs = [tuple(pair) for pair in values]
    if not pairs:
        raise ValueError("no corners to choose from")
    for corner, value in pairs:
        if not math.isfinite(value):
            raise ValueError(f"corner {corner} has no finite value ({value!r})")

    # the least margin to either bound is the worst; on a tie the earlier corner is kept
    low, high = bounds(limit)
    return min(pairs, key=lambda pair: margin(pair[1], low, high))
