Crossings
=========

The five corners of the specification pair slow transistors with a low supply
and wcs passives, and fast transistors with a high supply and bcs passives.
The ranges allow other combinations, and each block's bench was run once at
the crossings below, outside CI, with ``make crossings`` (configuration
``benches/crossings.toml``). The run was made on 2026-12-25 on the circuit
and layout of commit 702c6e3, with every whole-circuit bench on the extracted
core and the bank, bias and buffer benches on their schematics.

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
     - at least 0
     - 255.8
     - 150.7
     - 105.7
     - 119.6
     - 229.6
     - 173.8
   * - overlap (%)
     - at least 20
     - 66.5
     - 73.1
     - 71.2
     - 69.7
     - 57.7
     - 51.1
   * - tuning range (%)
     - at least 18
     - 26.5
     - 24.8
     - 26.1
     - 24.5
     - 25.3
     - 21.2
   * - chosen code's band margin (MHz)
     - at least 0
     - 76.5
     - 75.9
     - 93.4
     - 65.6
     - 41.1
     - 46.1
   * - vtune ripple (mV)
     - at most 10
     - 2.6
     - 2.5
     - 1.7
     - 3.9
     - 5.2
     - 4.7
   * - loop gain
     - at least 2
     - 2.95
     - 2.80
     - 2.87
     - 3.50
     - 3.17
     - 2.60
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
     - 1.25
     - 1.26
     - 1.27
     - 1.54
     - 1.52
     - 1.49
   * - tank to vss (V)
     - at most 1.5
     - 1.47
     - 1.46
     - 1.51
     - 1.74
     - 1.72
     - 1.70
   * - off switch gate to drain (V)
     - at most 1.5
     - 1.43
     - 1.41
     - 1.45
     - 1.66
     - 1.66
     - 1.64
   * - pair gate to source (V)
     - at most 1.5
     - 0.94
     - 0.92
     - 0.99
     - 0.99
     - 0.94
     - 0.85

Every block works at every crossing. Two findings came from this run and the
ones before it, and both were mended: the band top at fast_hot_wcs (design
review R22), now a corner, and the bias block's tail settling at the same
crossing (60.4 ns before the one-shot was shortened, ``doc/failures.rst``).
The device-stress figures of the varactor, the tank and the off switch exceed
1.5 V at every crossing with a 1.32 V supply, as at the fast corners, and the
tank against vss reaches 1.51 V at ss_bcs_hot_lv as well. They stand as
exceptions in ``signoff/pending``.
