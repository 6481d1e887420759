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
     - 36.6
     - 40.6
     - 34.0
     - 44.5
   * - lowest plate B in the settling bench (mV)
     -
     - -29
     - -34
     - -38
     - -41
   * - shortest non-overlap gap (ns)
     - at least 2
     - 3.11
     - 2.82
     - 4.39
     - 2.29
   * - longest non-overlap gap (ns)
     - at most 6
     - 3.19
     - 2.83
     - 4.55
     - 2.30
   * - early-phase order margin (ns)
     - at least 0.2
     - 0.55
     - 0.51
     - 0.79
     - 0.41
   * - worst phase edge (ns)
     - at most 2
     - 0.26
     - 0.29
     - 0.32
     - 0.23
   * - lowest plate B over packets and zeros (mV)
     - at least -300
     - -39
     - -37
     - -32
     - -43
   * - pedestal (% of a packet)
     -
     - 1.06
     - 0.95
     - 0.95
     - 1.07
   * - comparator resolve (ns)
     - at most 10
     - 1.80
     - 0.57
     - 2.48
     - 0.50
   * - DC linearity (% FS)
     - at most 1
     - 0.003
     - 0.019
     - 0.017
     - 0.020
   * - full scale (uA)
     -
     - 6.88
     - 5.29
     - 5.27
     - 6.89
   * - input range (uA)
     - at least 5.1
     - 6.81
     - 5.24
     - 5.24
     - 6.82
   * - start-up (us)
     - at most 100
     - 25.0
     - 43.4
     - 70.8
     - 27.2
   * - packets during the ramp
     -
     - 0
     - 5
     - 8
     - 0

No block stopped working and no row was missed at a crossing. The longest
start-up (70.8 us) is at slow transistors with low capacitance, where eight
packets fire during the supply ramp and the pedestal must then lift the output
back to vth. It is the smallest margin found, 29 us to the 100 us limit.

Trim codes
----------

The trim changes how much of Cdac follows plate A, so the packet, the plate-B
kick and the load on the reference gate move with the code. We ran
``dac_packet``, ``dac_settle`` and ``power_up`` once at the lowest packet
(code 1110, 0.76 of the untrimmed packet) and at the highest (code 0001,
1.02 of it), at slow, at fast and at the ``ss_passives_low`` crossing. These
runs were made on the schematic, before the core was drawn, with
``signoff sim signoff/cahlux.toml dac_packet dac_settle power_up --corner slow,fast --at code=1,14``
and the same benches in ``sweeps/crossings.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow 0001
     - slow 1110
     - fast 0001
     - fast 1110
     - ``ss_passives_low`` 0001
     - ``ss_passives_low`` 1110
   * - packet settling (ns)
     - at most 80
     - 40.5
     - 37.1
     - 38.8
     - 37.3
     - 34.5
     - 32.2
   * - packet step at the output (V)
     -
     - 0.306
     - 0.228
     - 0.307
     - 0.230
     - 0.306
     - 0.229
   * - lowest bit plate switched in, at the fall of p2e (V)
     -
     - 0.990
     - switched out
     - 0.990
     - switched out
     - 0.990
     - switched out
   * - lowest plate B over packets and zeros (mV)
     - at least -300
     - -26
     - -18
     - -37
     - -37
     - -26
     - -19
   * - shortest non-overlap gap (ns)
     - at least 2
     - 4.40
     - 4.40
     - 2.29
     - 2.29
     - 4.40
     - 4.40
   * - early-phase order margin (ns)
     - at least 0.2
     - 0.79
     - 0.79
     - 0.41
     - 0.41
     - 0.79
     - 0.79
   * - start-up (us)
     - at most 100
     - 54.0
     - 51.0
     - 30.0
     - 40.4
     - 67.4
     - 61.2

Every bit plate that is switched in reaches at least 0.989 V at the fall of
p2e (vref is 1.0 V behind 50 ohm), and every bit switched out stays within
10 mV of ground. No code broke the plate-B floor, the phase order, settling or
start-up, so nothing had to be mended. The stretch row for a 10 MHz clock
(40 ns) is missed by 0.5 ns at slow with code 0001.
