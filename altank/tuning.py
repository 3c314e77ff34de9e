import math

BAND = (2.400e9, 2.4835e9)


def _checked(ranges):
    if not ranges:
        raise ValueError("no code ranges")
    for code, (low, high) in ranges.items():
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise ValueError(f"code {code}: bad range {low} to {high}")
    return ranges


def band_margin_mhz(ranges, band=BAND):
    """Margin of the union of code ranges beyond the band, in MHz.

    ranges maps each code to (f_low, f_high) in Hz. Where the union covers
    the band, the result is the smaller of the two margins beyond its edges.
    Where it leaves a gap inside the band or falls short of an edge, the
    result is minus the widest uncovered stretch of the band.
    """
    low, high = band
    merged = []
    for start, end in sorted(_checked(ranges).values()):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])

    gaps = []
    position = low
    for start, end in merged:
        if start > position:
            gaps.append(min(start, high) - position)
        position = max(position, end)
        if position >= high:
            break
    if position < high:
        gaps.append(high - position)
    if gaps:
        return -max(gaps) / 1e6

    start, end = next(span for span in merged if span[0] <= low and span[1] >= high)
    return min(low - start, end - high) / 1e6


def overlap_pct(ranges):
    """Smallest overlap of codes adjacent in frequency, in % of the smaller range.

    Codes are ordered by the centres of their ranges, so a bank whose codes
    fall out of order is still judged on its real neighbours. Negative
    when two neighbours do not touch.
    """
    spans = sorted(_checked(ranges).values(), key=lambda span: span[0] + span[1])
    if len(spans) < 2:
        raise ValueError("overlap needs at least two codes")
    return min((min(a[1], b[1]) - max(a[0], b[0]))
               / min(a[1] - a[0], b[1] - b[0]) * 100
               for a, b in zip(spans[:-1], spans[1:]))


def range_pct(ranges, centre=2.44e9):
    """Total tuning range over all codes as a percentage of centre."""
    spans = _checked(ranges).values()
    return (max(high for _, high in spans) - min(low for low, _ in spans)) / centre * 100


def chosen_code(ranges, target=2.4418e9):
    """Code whose range holds target furthest from its own ends."""
    margins = {code: min(target - low, high - target)
               for code, (low, high) in _checked(ranges).items()}
    code = max(sorted(margins), key=margins.get)
    if margins[code] < 0:
        raise ValueError(f"no code holds {target:g} Hz")
    return code


def pushing_mhz_per_v(low, high):
    """Frequency pushing in MHz/V from two (supply in V, frequency in Hz) points."""
    (v_low, f_low), (v_high, f_high) = low, high
    if not all(math.isfinite(x) for x in (v_low, f_low, v_high, f_high)):
        raise ValueError("non-finite supply or frequency")
    if not v_high > v_low:
        raise ValueError(f"supplies {v_low} and {v_high} are not in rising order")
    if f_low <= 0 or f_high <= 0:
        raise ValueError("frequencies must be positive")
    return (f_high - f_low) / (v_high - v_low) / 1e6
