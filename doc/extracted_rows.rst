Rows on the extracted leaves
============================

CI simulates the whole circuit with the integrator core extracted and the five
other leaves as schematics, with the route loads of the drawn top. Every leaf
is signed off extracted in its own configuration, and the drawn top extracted
flat holds the conversion gain at typical. We ran every row of
``signoff/cahlux.toml`` once more with every leaf drawn and extracted
(``make extracted``, which sets ``leaves = "build/gds/{cell}.gds"``), at the
three corners and with the mismatch samples of CI, on commit 9da3a9b. The
rows took 505 s beside nothing else.

All 32 rows were met. The figures are from the extracted netlists of every
block, with the route loads of ``benches/routes.inc``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - ``ota_dc_gain``
     - at least 60 dB
     - 69.53
     - 72.86
     - 63.01
   * - ``phase_margin``
     - at least 60 deg
     - 73.87
     - 72.78
     - 72.30
   * - ``phase_margin_sampling``
     - at least 45 deg
     - 54.71
     - 50.17
     - 56.15
   * - ``dac_settling``
     - at most 80 ns
     - 36.92
     - 38.55
     - 35.51
   * - ``comparator_resolve``
     - at most 10 ns
     - 1.48
     - 6.45
     - 0.85
   * - ``linearity``
     - at most 1% FS
     - 0.026
     - 0.026
     - 0.003
   * - ``conversion_gain_tt``
     - 5.82 to 6.18 uA
     - 6.091
     -
     -
   * - ``input_range``
     - at least 5.1 uA
     - 6.033
     - 6.849
     - 5.271
   * - ``pd_bias_corners``
     - at most 20 mV
     - 7.26
     - 6.13
     - 8.11
   * - ``supply_current``
     - at most 1.0 mA
     - 0.220
     -
     -
   * - ``start_up``
     - at most 100 us
     - 49.01
     - 49.88
     - 48.36
   * - ``sndr`` (model)
     - at least 58 dB
     - 59.16
     - 59.29
     - 58.94
   * - ``model_agreement``
     - at most 0.5% FS
     - 0.105
     - 0.100
     - 0.137
   * - ``trimmed_full_scale``
     - 5.22 to 5.38 uA
     - 5.257
     - 5.247
     - 5.319
   * - ``trimmed_range``
     - at least 5.1 uA
     - 5.199
     - 5.176
     - 5.270
   * - ``dark_regulation_corners``
     - at least 0.25%
     - 0.962
     - 1.027
     - 0.930
   * - ``phase_gap_min``
     - at least 2 ns
     - 3.18
     - 4.79
     - 2.45
   * - ``phase_gap_max``
     - at most 6 ns
     - 3.27
     - 4.99
     - 2.50
   * - ``phase_order``
     - at least 0.2 ns
     - 0.60
     - 0.91
     - 0.45
   * - ``phase_edges``
     - at most 2 ns
     - 0.36
     - 0.52
     - 0.31
   * - ``plate_b_floor``
     - at least -300 mV
     - -25.8
     - -21.4
     - -30.7

The rows with mismatch samples at typical read 7.88 mV for ``pd_bias`` (worst of
five samples), 0.931% for ``dark_regulation`` and 0.625% for
``dark_offset_3sigma`` (mean less three sigma of 30 samples). The decimator's
rows do not depend on the leaves and read as in CI.

Against CI's run on the schematic leaves (clean clone of commit 9a7f27e),
these rows moved by more than a tenth of their margin:

- ``comparator_resolve`` at slow, 6.45 ns against 2.36 ns, from the wiring of
  the comparator's regeneration nodes.
- The phase gaps and order margins, 0.1 to 0.4 ns longer at every corner
  (shortest gap at fast 2.45 ns against 2.28 ns), from the drawn clock
  generator's own wiring.
- ``dac_settling`` and ``settling_10mhz`` at slow, 38.55 ns against 37.60 ns.
- ``sndr``, 58.94 dB at fast against 59.49 dB, and ``model_agreement``,
  0.137% FS at fast against 0.426% FS, with the model parameters of the
  extracted block runs.
- ``dark_regulation`` in its mismatch samples, since the extracted leaves
  draw their mismatch on other devices than the schematics, so the samples
  are other parts.

Every other row moved by less than a tenth of its margin.

The run ended SIGNOFF FAIL on one planted fault. ``bias_copy_narrow`` narrows a
mirror copy in the bias block's schematic, and with the bias block extracted
from its layout the fault no longer reaches the simulation, so ``dac_settling``
did not fail under it. In CI the bias block is a schematic and the fault is
caught. The other bias fault swaps two ports of the block and is caught on
the extracted block too, since the extracted netlist keeps the schematic's
port order.
