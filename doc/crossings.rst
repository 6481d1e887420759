Crossing runs
=============

The sign-off corners pair slow transistors with the low supply, cold and high
capacitance, and fast transistors with the high supply, hot and low
capacitance. We ran the block benches and two whole-circuit benches once more at
the crossings of those ranges, outside CI, with ``make crossings``
(configuration ``sweeps/crossings.toml``). The figures of the results table
come from that run on commit 9da3a9b with every block drawn and extracted from
its layout (capacitance only) and the route loads of the drawn top.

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
     - 73.1
     - 62.7
     - 72.9
     - 63.0
   * - phase margin, integrating (deg)
     - at least 60
     - 73.0
     - 72.8
     - 69.8
     - 75.8
   * - phase margin, sampling (deg)
     - at least 45
     - 49.6
     - 56.5
     - 51.0
     - 55.6
   * - vth (V)
     -
     - 0.781
     - 0.720
     - 0.777
     - 0.724
   * - packet settling (ns)
     - at most 80
     - 35.0
     - 38.0
     - 32.7
     - 41.7
   * - lowest plate B in the settling bench (mV)
     -
     - -32
     - -25
     - -22
     - -31
   * - shortest non-overlap gap (ns)
     - at least 2
     - 3.35
     - 3.04
     - 4.79
     - 2.45
   * - longest non-overlap gap (ns)
     - at most 6
     - 3.48
     - 3.11
     - 4.99
     - 2.50
   * - early-phase order margin (ns)
     - at least 0.2
     - 0.62
     - 0.58
     - 0.91
     - 0.45
   * - worst phase edge (ns)
     - at most 2
     - 0.35
     - 0.37
     - 0.52
     - 0.31
   * - lowest plate B over packets and zeros (mV)
     - at least -300
     - -27
     - -25
     - -22
     - -31
   * - pedestal (% of a packet)
     -
     - 1.08
     - 0.97
     - 0.97
     - 1.08
   * - comparator resolve (ns)
     - at most 10
     - 4.84
     - 0.98
     - 6.45
     - 0.85
   * - DC linearity, code 0000 (% FS)
     - at most 1
     - 0.008
     - 0.008
     - 0.044
     - 0.007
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
     - 5.26
     - 6.87
   * - start-up bound (us)
     - at most 100
     - 50.3
     - 47.6
     - not measured
     - 43.8
   * - packets during the ramp
     -
     - 0
     - 0
     -
     - 0

Every block worked at every crossing, and every row that was measured was
met. The comparator's resolve time is the figure that moved most with its
layout, 6.45 ns at ``ss_passives_low`` against 2.48 ns on the schematic in
the earlier run.

The start-up bound was not measured at ``ss_passives_low``. There the
pedestal lifts the output at only 12 to 15 mV/us, and the bench refused its
own runs. With every leaf extracted the three lift rates read 11.99, 15.16 and
12.80 mV/us, which disagree by more than the 25% that the bound allows. With
the leaves as schematics (the same bench on ``sweeps/crossings.toml`` without
the leaves' layouts) the proof run fired fewer than two packets in its 26.5 us,
since a dark packet period at that lift is about 25 us. The proof's length and
the rates' agreement at this crossing are open. The earlier single-record
bench read 63.4 us there, with eight packets during the ramp.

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
