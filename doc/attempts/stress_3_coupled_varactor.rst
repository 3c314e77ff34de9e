Attempt 3 on the varactor's oxide and the tank against vss: varactor coupled through cap_cmim
=============================================================================================

Rows: stress_varactor_gate, stress_varactor_body (``signoff/altank.toml``).

Change: each varactor half coupled to its tank net through 3 pF of
cap_cmim, its gate held at 1.0 V through 100 kohm of rppd.

Run: transients of the whole circuit on the schematic core at fast_cold,
code 0, vtune 0.2 V from enable, and the tuning ends at tt (copies of the
stress and tune benches' decks, commit 99ec325, outside CI).

Result: the varactor's gate peaked at 1.151 V against its channel, but the
tank still reached 1.824 V against vss; the range at tt fell from 24.6 to
22.5% of 2.44 GHz and the oscillation moved up by 46 to 142 MHz at the
three points run. The gate's bias needs a quiet reference that the block
does not have (a divider from vdd brings the pushing back), and the fixed
capacitance and the model would have to be set again. Not adopted in this
release.
