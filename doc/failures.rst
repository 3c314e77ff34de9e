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
at vtune 0.2 V (2.12 GHz), because the spiral's parallel resistance falls with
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
check of the 192 um tail at 1.0 V drain gave 2.5 uA alone and 58 nA with a
100 um foot switch.
