from .figures import worst
from .noise import pn_estimate_dbc
from .tuning import band_margin_mhz, chosen_code, overlap_pct, pushing_mhz_per_v, range_pct
from .wave import (envelope, final_swing, frequency, peak_deviation, peak_ripple,
                   read_wrdata, rising_crossings, t90)

__all__ = [
    "band_margin_mhz", "chosen_code", "envelope", "final_swing", "frequency",
    "overlap_pct", "peak_deviation", "peak_ripple", "pn_estimate_dbc",
    "pushing_mhz_per_v", "range_pct", "read_wrdata", "rising_crossings", "t90",
    "worst",
]
