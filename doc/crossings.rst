Crossing runs
=============

The sign-off corners pair slow transistors with the low supply, cold and high
capacitance, and fast transistors with the high supply, hot and low
capacitance. We ran the block benches and two whole-circuit benches once more at
the crossings of those ranges, outside CI, with ``make crossings``
(configuration ``sweeps/crossings.toml``). The figures of the results table
come from that run with the integrator core extracted from its layout and the
other blocks as schematics. The comparator has no layout, so its figure is a
schematic one.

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
     - 73.5
     - 73.2
     - 70.3
     - 76.1
   * - phase margin, sampling (deg)
     - at least 45
     - 50.5
     - 57.3
     - 52.0
     - 56.4
   * - vth (V)
     -
     - 0.781
     - 0.720
     - 0.777
     - 0.724
   * - packet settling (ns)
     - at most 80
     - 34.1
     - 36.9
     - 31.6
     - 40.8
   * - lowest plate B in the settling bench (mV)
     -
     - -20
     - -25
     - -23
     - -31
   * - shortest non-overlap gap (ns)
     - at least 2
     - 3.12
     - 2.83
     - 4.41
     - 2.30
   * - longest non-overlap gap (ns)
     - at most 6
     - 3.21
     - 2.85
     - 4.57
     - 2.31
   * - early-phase order margin (ns)
     - at least 0.2
     - 0.55
     - 0.51
     - 0.80
     - 0.41
   * - worst phase edge (ns)
     - at most 2
     - 0.29
     - 0.32
     - 0.35
     - 0.25
   * - lowest plate B over packets and zeros (mV)
     - at least -300
     - -25
     - -25
     - -21
     - -31
   * - pedestal (% of a packet)
     -
     - 1.08
     - 0.97
     - 0.97
     - 1.08
   * - comparator resolve (ns)
     - at most 10
     - 1.80
     - 0.57
     - 2.48
     - 0.50
   * - DC linearity, code 0000 (% FS)
     - at most 1
     - 0.006
     - 0.009
     - 0.012
     - 0.027
   * - full scale, code 0000 (uA)
     -
     - 6.92
     - 5.32
     - 5.31
     - 6.94
   * - input range, code 0000 (uA)
     - at least 5.1
     - 6.85
     - 5.27
     - 5.27
     - 6.86
   * - start-up (us)
     - at most 100
     - 47.6
     - 43.0
     - 63.4
     - 27.0
   * - packets during the ramp
     -
     - 7
     - 5
     - 8
     - 0

No block stopped working and no row was missed at a crossing. The longest
start-up (63.4 us) is at slow transistors with low capacitance, where eight
packets fire during the supply ramp and the pedestal must then lift the output
back to vth. It is the smallest margin found, 37 us to the 100 us limit.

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
