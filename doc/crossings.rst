Crossings
=========

The five corners of the specification pair slow transistors with a low supply
and wcs passives, and fast transistors with a high supply and bcs passives.
The ranges allow other combinations, and each block's bench was run once at
the crossings below, outside CI, with ``make crossings`` (configuration
``benches/crossings.toml``). The run was made on 2026-12-25 on the circuit
and layout of commit cd063d4, with the tank's devices on the kit's RF MOS
card, the spiral's loss following its temperature coefficient and the supply
fed through the package, every whole-circuit bench on the extracted core and
the bank, bias and buffer benches on their schematics.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_wcs_cold_lv
     - ff
     - 1.08 V
     - -40 C
     - wcs
   * - ff_bcs_hot_lv
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs_hot_lv
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs_cold_hv
     - ss
     - 1.32 V
     - -40 C
     - bcs
   * - ss_wcs_cold_hv
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - fast_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

fast_hot_wcs, where the band top sits lowest, is also a corner of
``signoff/altank.toml``, so every row without corners of its own holds there
in CI.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_wcs_cold_lv
     - ff_bcs_hot_lv
     - ss_bcs_hot_lv
     - ss_bcs_cold_hv
     - ss_wcs_cold_hv
     - fast_hot_wcs
   * - coverage (MHz)
     - at least 0, 60 kept
     - 254.6
     - 135.3
     - 92.2
     - 109.6
     - 220.0
     - 233.2
   * - overlap (%)
     - at least 20
     - 63.8
     - 71.5
     - 69.7
     - 68.5
     - 56.3
     - 49.3
   * - tuning range (%)
     - at least 18
     - 24.8
     - 27.1
     - 29.0
     - 24.1
     - 24.5
     - 23.6
   * - chosen code's band margin (MHz)
     - at least 0
     - 80.4
     - 71.6
     - 92.2
     - 67.5
     - 36.8
     - 66.5
   * - vtune ripple (mV)
     - at most 10
     - 3.6
     - 1.8
     - 1.4
     - 5.4
     - 7.7
     - 3.9
   * - loop gain, worst tune level
     - at least 2
     - 3.72
     - 2.29
     - 2.35
     - 4.40
     - 4.01
     - 2.13
   * - bank Q, bit 0 / bit 1
     - at least 22
     - 30.9 / 32.6
     - 31.2 / 32.9
     - 28.0 / 29.6
     - 48.0 / 50.7
     - 39.3 / 41.5
     - 31.8 / 33.5
   * - tail settling (ns)
     - at most 60
     - 49.6
     - 41.3
     - 32.8
     - 37.7
     - 49.7
     - 55.0
   * - tail past 40% (ns)
     - at most 20
     - 4.9
     - 4.9
     - 7.6
     - 5.0
     - 5.0
     - 2.7
   * - buffer swing at the divider (mV)
     - at least 340
     - 520.9
     - 435.6
     - 436.2
     - 463.0
     - 542.6
     - 510.5
   * - varactor gate to channel (V)
     - at most 1.5
     - 1.32
     - 1.18
     - 1.19
     - 1.62
     - 1.60
     - 1.42
   * - tank to vss (V)
     - at most 1.5
     - 1.53
     - 1.41
     - 1.46
     - 1.83
     - 1.80
     - 1.62
   * - off switch gate to drain (V)
     - at most 1.5
     - 1.48
     - 1.37
     - 1.41
     - 1.74
     - 1.73
     - 1.58
   * - pair gate to source (V)
     - at most 1.5
     - 1.06
     - 0.80
     - 0.87
     - 1.09
     - 1.05
     - 0.71

Every block works at every crossing, and the band keeps at least 92 MHz
beyond each band edge, at ss_bcs_hot_lv, where the band bottom sits highest.
An earlier run of this design with 0.38 pF of fixed capacitance gave 51.5 MHz
there, and the fixed capacitance was raised to 0.44 pF
(``doc/failures.rst``). Earlier runs found the band top at fast_hot_wcs
(design review R22), now a corner, and the bias block's tail settling at the
same crossing. The loop gain is lowest at fast_hot_wcs (2.13), and the
loop_gain_typical row, which holds tt alone, is not judged here. The
device-stress figures of the varactor, the tank and the off switch exceed
1.5 V at every crossing with a 1.32 V supply, as at the fast corners, and the
tank against vss reaches 1.53 V at ff_wcs_cold_lv as well. That was before
the off switch's bias and the fast-charge trim; the rerun below gives the
figures of this release.

Rerun of the changed blocks
---------------------------

This release changed the bias block's fast charge (it lands the tail at or
below its final current), gave the bank an off-state bias of 0.7 vdd for
its switches' nodes, and moved the stress bench to read its peaks from
enable. Those three benches were run again at the five crossings, outside
CI, with ``signoff sim benches/crossings.toml bias bank_q stress --corner
...`` on 2026-12-25 on the circuit and layout of commit e14779a (the bank
and bias on their schematics, the stress bench on the extracted core). The
table above keeps the earlier run's figures for the other benches; its
bank, bias and stress rows are replaced by these.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_wcs_cold_lv
     - ff_bcs_hot_lv
     - ss_bcs_hot_lv
     - ss_bcs_cold_hv
     - ss_wcs_cold_hv
   * - bank Q, bit 0 / bit 1
     - at least 22
     - 30.9 / 32.6
     - 31.2 / 32.9
     - 28.0 / 29.6
     - 48.0 / 50.7
     - 39.3 / 41.5
   * - unit's off capacitance over its step (%)
     - at most 25
     - 15.9
     - 19.5
     - 20.2
     - 19.4
     - 15.9
   * - tail settling (ns)
     - at most 60
     - 34.2
     - 28.5
     - 40.0
     - 25.1
     - 34.6
   * - tail past 40% (ns)
     - at most 20
     - 5.5
     - 5.9
     - 8.5
     - 5.7
     - 5.7
   * - fast charge's landing against the final tail (%)
     - at most 0
     - -8.0
     - -8.0
     - -14.1
     - -7.7
     - -8.3
   * - varactor gate to channel (V)
     - at most 1.5
     - 1.32
     - 1.18
     - 1.19
     - 1.62
     - 1.60
   * - tank to vss (V)
     - at most 1.5
     - 1.53
     - 1.41
     - 1.46
     - 1.82
     - 1.80
   * - off switch gate to drain (V)
     - at most 1.5
     - 1.31
     - 1.16
     - 1.16
     - 1.45
     - 1.49
   * - pair gate to source (V)
     - at most 1.5
     - 1.05
     - 0.79
     - 0.86
     - 1.09
     - 1.04
   * - off switch drain to source (V)
     - at most 1.5
     - 0.88
     - 0.63
     - 0.68
     - 0.88
     - 0.87

The tail settles within 40 ns and the fast charge lands 7.7 to 14.1% low at
every crossing. With the 1.32 V supply the varactor's gate and the tank
against vss exceed 1.5 V at both ss crossings, as at fast_cold (rows
stress_varactor_gate and stress_varactor_body, out of reach), and the tank
against vss reaches 1.53 V at ff_wcs_cold_lv as well. The off switch's gate
to drain, 1.73 V at ss_wcs_cold_hv before its off-state bias, is now
1.49 V there, within the rating by 7 mV; it is the tightest of the rows
that hold.

Filtered tail bias
------------------

Issue 15 put the tail gates behind a 500 kohm, 32 pF filter with a fast
charge and a 1 us bypass (``doc/datasheet.md``, Bias). The bias and start-up
benches were run at the five crossings on the circuit of commit f7bfe37,
outside CI, with ``signoff sim benches/crossings.toml bias startup --corner
...`` (the bias block on its schematic, the start-up bench on the extracted
core). The one-shot of the commit before, 26 to 42 ns, left the tail 23%
low at ss_bcs_hot_lv and no t90 within the 160 ns run there, which is why
it was lengthened (``doc/failures.rst``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_wcs_cold_lv
     - ff_bcs_hot_lv
     - ss_bcs_hot_lv
     - ss_bcs_cold_hv
     - ss_wcs_cold_hv
   * - one-shot (ns)
     -
     - 57.1
     - 39.2
     - 41.2
     - 39.6
     - 58.2
   * - landing (%)
     - -3.5 to 0
     - +2.2
     - +2.6
     - -9.9
     - +2.4
     - +2.9
   * - tail past 40% (ns)
     - at most 20
     - 11.5
     - 9.9
     - 16.7
     - 10.4
     - 12.2
   * - tail within 3% (ns)
     - at most 60
     - 115.8
     - 40.0
     - 235.8
     - 112.4
     - 122.2
   * - leakage shift (%)
     - -1 to 1
     - -0.45
     - -0.43
     - 0.06
     - -0.03
     - -0.00
   * - start-up t90 (ns)
     - at most 200
     - 26.5
     - 30.1
     - 94.3
     - 22.9
     - 26.2
   * - settled swing (mV)
     -
     - 721
     - 491
     - 499
     - 869
     - 790

Start-up holds at every crossing. The landing and the 3% settling miss
their project rows at the crossings as at the corners, for the reason given
in ``signoff/pending``.
