Offset runs
===========

With the light off, the loop keeps regulating only because the pedestal
capacitor Cped (2.3 um square, 60 nA at tt from the kit's MIM model) charges
the integrator a little every cycle. Every phase 2 connects plate B of the DAC
to the summing node, so an offset there costs the plate-B capacitance times
5 MHz times the offset, and the injection mismatch of the two plate-B switches
adds its own charge. We measured both over 30 fixed-seed mismatch samples in a
short bench, and the comparator's trip offset over 30 samples of its slow
ramp. Every run below simulates the integrator core as extracted from its
layout (capacitance only) and the other blocks as schematics, with the route
estimates that the benches place, as the sign-off runs do.

Summing-node offset
-------------------

The ``sum_offset`` bench holds the decision low with no light (2.5 pA of dark
current on the 2 pF photodiode) at trim code 0000, with the output starting at
0.6 V. The output is read at the decision instants, 5 ns before each rising
clock edge. Decisions 2 to 6 give the dark rise a cycle. The decision is then
held high for phase 2 of cycle 6, and the packet step is the output's change
from decision 6 to 8 less two cycles of dark rise. The loop fires at the rate
that balances the dark charge, so the dark ones-density is the rise over the
step. The offset current (``offset_na``) is the net dark current, Cint times
the rise times 5 MHz, less the pedestal's Cped x vref x 5 MHz and the dark
current, where Cint and Cped are the nominal values of the kit's MIM model at
the corner. It is negative where the offsets eat into the pedestal. The bench
runs eight cycles and takes about 15 s of CPU a sample at tt.

The bench runs at reltol 1e-4. At the default of 1e-3 the slow corner read
0.915%, against 1.0698% at 1e-4 and 1.0700% at 1e-5 (copies of the slow deck
run in ngspice alone). The whole-circuit benches run at the default tolerance,
and their slow dark figure in the read-me's results (0.91%) lies close to this
bench's reading at 1e-3.

The corners were run once without mismatch, with
``signoff sim CONFIG sum_offset --corner C`` on a scratch configuration that
holds the three corners of the specification, the cells of the sign-off
configuration, this bench and its rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - dark ones-density (%)
     - 1.0089
     - 1.0698
     - 0.9514
   * - offset current (nA)
     - 0.60
     - 0.88
     - 0.52
   * - pedestal, kit value (nA)
     - 60.03
     - 72.22
     - 49.36
   * - packet, Cint x step x 5 MHz (uA)
     - 6.010
     - 6.833
     - 5.243

The mismatch run was
``signoff sim CONFIG sum_offset --corner tt --samples 30 -j 2`` on the same
configuration. It took 474 s of CPU and 249 s of wall time for the 30 samples
and one run without mismatch.

.. list-table::
   :header-rows: 1

   * - Figure, 30 samples at tt
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - dark ones-density (%)
     - 0.987
     - 0.146
     - 0.643
     - 1.240
   * - offset current (nA)
     - -0.70
     - 8.78
     - -21.36
     - 14.47
   * - summing node at the decisions (mV)
     - -0.21
     - 1.39
     - -3.55
     - 2.22
   * - packet (uA)
     - 6.009
     - 0.0015
     - 6.005
     - 6.013

The mean less three sigma of the dark ones-density is 0.549%, against the
limit of 0.25%. The offset current follows the summing node: a least-squares
line gives 6.30 nA a millivolt and 0.64 nA at zero, and the samples lie within
0.20 nA rms of it. The spread therefore comes from the OTA's input offset, and
the plate-B injection mismatch stays inside those 0.20 nA.

We also ran the whole-circuit bench with five samples,
``signoff sim signoff/cahlux.toml pd_bias --corner tt --samples 5 -j 2``
(609 s of CPU for five samples and one run without mismatch). Its summing node agrees with this bench's within 0.004 mV in
every sample, so both draw the same mismatch. Its dark densities lie from 1.021
to 1.228%, and the five draws hold none of the large negative offsets that give
the lowest densities here.

.. list-table::
   :header-rows: 1

   * - Sample
     - Summing node in ``sum_offset`` (mV)
     - ``pd_bias`` (%)
     - ``sum_offset`` (%)
   * - 1
     - 0.985
     - 1.0612
     - 1.1127
   * - 2
     - -0.127
     - 1.0701
     - 0.9911
   * - 3
     - 0.697
     - 1.0208
     - 1.0836
   * - 4
     - 2.218
     - 1.2277
     - 1.2397
   * - 5
     - 1.818
     - 1.2269
     - 1.1999

The whole-circuit bench reads -0.06 to +0.08 points from this one per sample, and the
whole-circuit figures do not rise steadily with the summing node, where this
bench's do.

Comparator offset
-----------------

The trip point of the comparator and latch comes from the slow ramp of
``comparator_ramp``, read as the model bench reads it (the mean of the rising
and falling trip points). The run was
``signoff sim sweeps/offsets.toml comparator_ramp --corner tt --samples 30 -j 2``.
That configuration widens the ramp to vth +-50 mV, 3.3 mV a cycle, because the
deck's own +-3 mV leaves a sample whose offset is larger than 3 mV without a
crossing. Each reading therefore lies on a 1.67 mV grid.

.. list-table::
   :header-rows: 1

   * - Figure, 30 samples at tt
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - trip offset (mV)
     - -3.61
     - 10.66
     - -30.00
     - 13.33

The run took 1582 s of CPU and 823 s of wall time, about 53 s a sample. Without
mismatch the deck's own ramp reads 0.30 mV. An offset moves the output range of
the loop by the same amount, so at the lowest sample the output at the
decisions reaches about 0.42 V, 30 mV under the lowest level of the loop-gain
bench.
