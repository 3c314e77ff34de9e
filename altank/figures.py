import math
from collections.abc import Mapping


def worst(values, sense):
    """Worst of a dict or list of figures, as (key, value).

    sense is "min" when the smallest value is worst and "max" when the
    largest is. List entries are keyed by their index.
    """
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    items = list(values.items() if isinstance(values, Mapping) else enumerate(values))
    if not items:
        raise ValueError("no figures")
    for key, value in items:
        if not math.isfinite(value):
            raise ValueError(f"figure {key} is {value}")
    pick = min if sense == "min" else max
    return pick(items, key=lambda item: item[1])
