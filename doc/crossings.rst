Crossing runs
=============

The sign-off corners pair slow transistors with the low supply, cold and high
capacitance, and fast transistors with the high supply, hot and low
capacitance. We ran the block benches and two whole-circuit benches once more at
the crossings of those ranges, outside CI, with ``make crossings``
(configuration ``sweeps/crossings.toml``). Every figure below comes from the
schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - R and C
   * - ``ss_cold_high_supply``
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ``ff_hot_low_supply``
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ``ss_passives_low``
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ``ff_passives_high``
     - ff
     - 1.98 V
     - 85 C
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ``ss_cold_high_supply``
     - ``ff_hot_low_supply``
     - ``ss_passives_low``
     - ``ff_passives_high``
   * - OTA DC gain (dB)
     - at least 60
     - 73.7
     - 66.7
     - 73.5
     - 66.9
   * - phase margin, integrating (deg)
     - at least 60
     - 75.5
     - 75.0
     - 72.4
     - 78.0
   * - phase margin, sampling (deg)
     - at least 45
     - 55.7
     - 60.6
     - 56.5
     - 59.9
   * - vth (V)
     -
     - 0.781
     - 0.720
     - 0.777
     - 0.724
   * - packet settling (ns)
     - at most 80
     - 36.5
     - 40.5
     - 33.9
     - 44.4
   * - lowest plate B (mV)
     -
     - -66
     - -51
     - -51
     - -64
   * - comparator resolve (ns)
     - at most 10
     - 1.80
     - 0.56
     - 2.47
     - 0.50
   * - DC linearity (% FS)
     - at most 1
     - 0.022
     - 0.002
     - 0.007
     - 0.007
   * - full scale (uA)
     -
     - 6.87
     - 5.29
     - 5.27
     - 6.89
   * - input range (uA)
     - at least 5.1
     - 6.80
     - 5.23
     - 5.22
     - 6.83
   * - start-up (us)
     - at most 100
     - 44.4
     - 40.8
     - 53.6
     - 31.2
   * - packets during the ramp
     -
     - 7
     - 5
     - 8
     - 0

No block stopped working and no row was missed at a crossing. The longest
start-up (53.6 us) is at slow transistors with low capacitance, where eight
packets fire during the supply ramp and each costs about 70 cycles of pedestal
to recover.
