Attempt 3 on the model's tuning gain: tables from the core running free
=======================================================================

Row: model_gain (``signoff/altank.toml``).

Change: the large-signal tables read from the extracted core running free
at every code and every fit level (vtune 0.2 to 1.0 V in 0.1 V steps), the
drives at mid tune keeping only the core's current and the pair's
capacitance against swing.

Run: ``signoff sim signoff/altank.toml model --corner slow_cold`` (commit
26b5b29's bench, outside CI), and the model bench's core run at slow_cold in
codes 2 and 3 at vtune 0.8 to 1.0 V in 25 mV steps.

Result: smallest gain -52.2 MHz/V, code 2 at vtune 0.895 V, with the grid's
worst frequency error down to 0.16%. The core is flat there: 2.52053,
2.52067, 2.52067 and 2.52130 GHz at 0.825, 0.85, 0.875 and 0.9 V, 37 MHz
above the band, because the swing grows as the varactor's loss falls and
the pair's capacitance rises with it. Pair drives 0.1 V apart instead of
0.2 V gave -48.9 MHz/V and cost a minute a corner, and were not kept. The
change itself was kept: it is the model of this release.
