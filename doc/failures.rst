Design failures
===============

Each note gives what failed, its cause and the fix. Runs named here were
made while designing, outside CI.

Tuning plan centred low
-----------------------

The first core, with 0.98 pF of fixed cap_cmim and a 120 um varactor, tuned
2.08 to 2.57 GHz at typical (schematic, exploration transient of the core on
a bench bias). The varactor's large-signal range was 0.25 pF, below the
0.30 pF taken from small-signal C-V, so the band sat near the top of code 0.
The varactor was widened to 150 um a side and the fixed capacitance cut, which
put the codes at 2.14 to 2.70 GHz with code 1 holding the whole band.

Loop gain read at the wrong frequency
-------------------------------------

A pair of 80 um a side gave 2.6 at 2.44 GHz but 2.0 at the resonance of code 3
at vtune 0.2 V (2.12 GHz), in an AC exploration of the core alone
(schematic), because the spiral's parallel resistance falls with
the square of frequency. The loop gain is now read at the tank's own
resonance in the ``loopgain`` bench, and the pair was widened to 200 um a side.

Tail leakage in power-down
--------------------------

The buffer's block bench showed 0.96 uA of leakage through its 72 um tail at
fast_hot with vbt at vss, so the pair's 192 um tail would have added about
2.5 uA, over the 2 uA power-down limit by itself. Subthreshold leakage of the
off tail at 1.32 V and 85 C is the cause. Each tail now stands on a
minimum-length foot switch gated by en, scaled with the tail like the bias
diode's own, which stacks two off devices in power-down. An operating-point
check of the 192 um tail at 1.0 V drain (ff, 85 C) gave 2.5 uA alone and
0.12 uA on its 192 um foot switch. The whole circuit now draws 0.70 uA in
power-down at fast_hot (``supply`` bench, schematic).

Mirror error from the foot switches
-----------------------------------

With foot switches under the tails and none under the bias diode, the tails
sat about 9 mV above vss, which took roughly 6% off the mirrored current (the
buffer's block bench fell from 0.89 to 0.84 mA at typical). The bias diode and
the fast-charge replica now stand on their own foot switches, scaled to the
same current density, so the mirror sees the same drop on both sides.

Tuning range thin at fast_hot
-----------------------------

In the whole circuit, the buffer, bias and wiring loads lowered every code by
about 70 MHz from the core-only exploration, and at fast_hot the total range
came to 18.7% against the 18% limit, with the chosen code 15 MHz from the top
band edge (``signoff sim`` of the tune bench, schematic). At 1.32 V the
varactor's gate-to-channel voltage at vtune 1.0 V stays near threshold, so its
range shrinks. The varactor went from 150 to 170 um a side and the fixed
capacitance from 0.66 to 0.60 pF, which gave 20.0% and 38 MHz at fast_hot.
