Attempt 2 on the model's tuning gain: the drives' capacitance beyond the model's terms
======================================================================================

Row: model_gain (``signoff/altank.toml``).

Change: between the drives about each fit level, only the capacitance
beyond the model's own varactor and pair terms interpolated to the settled
swing, instead of the whole.

Run: ``signoff sim signoff/altank.toml model --corner slow_cold`` on the
same code as attempt 1 with this change (2026-12-25, outside CI).

Result: smallest gain -46.5 MHz/V, code 2 at vtune 0.895 V; worst frequency
error on the grid 0.40%. Not kept.
