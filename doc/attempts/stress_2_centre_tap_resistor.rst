Attempt 2 on the varactor's oxide and the tank against vss: lower tank common mode
==================================================================================

Rows: stress_varactor_gate, stress_varactor_body (``signoff/altank.toml``).

Change: the spirals' centre tap fed from vdd through 100 ohm or 200 ohm,
with 20 pF from the centre tap to vss.

Run: a transient of the whole circuit on the schematic core at fast_cold,
code 0, vtune 0.2 V, from enable, and at slow_hot in code 3 at vtune 0.65 V
(copies of the stress and swing benches' decks, commit 99ec325, outside CI).

Result: the common mode fell to 1.065 and 0.841 V, the varactor's gate to
1.316 and 1.124 V and the tank to 1.494 and 1.323 V; slow_hot kept its swing
(485 and 466 mV, 398 mV without). The resistor carries the tail current, so
the tail's noise (315 pA/√Hz at 1 MHz) becomes about 31 nV/√Hz on the
common mode, which the varactor turns into frequency like the supply
(about -0.5 GHz/V): about -99 dBc/Hz at 1 MHz, against the -108 dBc/Hz row.
No on-chip capacitor filters 100 ohm below 1 MHz. Not adopted; a quiet
centre-tap supply below vdd is a new block.
