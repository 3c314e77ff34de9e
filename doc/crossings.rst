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
tank against vss reaches 1.53 V at ff_wcs_cold_lv as well. They stand as
exceptions in ``signoff/pending``.
