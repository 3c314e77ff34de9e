Attempt 1 on the model's tuning gain: large-signal tables from drives
=====================================================================

Row: model_gain (``signoff/altank.toml``).

Change: the model's large-signal loss and capacitance as tables in vtune,
0.1 V apart and per code, read from drives of the extracted core across the
tank at two or three swings about each fit level, in place of the
parabola through three levels.

Run: ``signoff sim signoff/altank.toml model --corner slow_cold`` on the
merge of main into the model work (2026-12-25, outside CI).

Result: smallest gain -46.1 MHz/V, code 3 at vtune 0.895 V; worst frequency
error on the grid 0.32% (code 3 at 0.85 V). The drives put the capacitance
at 0.8 and 0.9 V 0.33 and 0.18% (in frequency) off the core's own
oscillation.
