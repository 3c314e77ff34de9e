Attempt 1 on the varactor's oxide and the tank against vss: fast-charge trim
============================================================================

Rows: stress_varactor_gate, stress_varactor_body (``signoff/altank.toml``).

Change: the bias block's fast charge trimmed so that the tail lands at or
below its final current and the envelope does not overshoot its settled
swing: the boost's output mirror 158 um instead of 192 um, the one-shot's
delay resistor 45 um instead of 60 um and its filter resistor cut to about
600 ohm (``doc/failures.rst``, Fast charge landing high).

Run: a transient of the whole circuit on the schematic core at fast_cold,
code 0, vtune 0.2 V, from enable (a copy of the stress bench's deck, commit
99ec325, outside CI).

Result: the varactor's gate against its channel fell from 1.636 to 1.570 V
and the tank against vss from 1.838 to 1.772 V. Both stay above 1.5 V, at
their settled values. The trim was kept (row bias_landing).
