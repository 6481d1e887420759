Design notes
============

Failures met while the first transistor-level cut was brought up, each with its
cause and the fix that went in. Figures are from the schematic, in runs of the
bench that each note names on earlier drafts of the cells.

OTA and bias
------------

- **Gain short at the low output end.** The first OTA (sinks 40/1, NMOS cascodes
  30/0.5, 40 uA branches) gave 62.8 dB at tt and 54.8 dB at fast in
  ``ota_loop``. The NMOS cascode had only 0.15 V across it and the sinks were
  close to their linear region. We moved to wide, long devices at low density
  (sinks 160/1, cascodes 120/1), raised the folding nodes to 0.24 V at ff and
  85 C and cut the branch current from 40 to 30 uA. Gain rose by about 12 dB.
- **Gain short at the top end at ff, 85 C and 1.62 V** (65.1 dB in ``ota_loop``). The PMOS
  cascode bias diode (1.5/1) left 0.32 V on the PMOS sources and only 0.135 V
  on the cascodes. The diode became 2.5/1 and the PMOS cascodes 120/1, which
  gave 72.7 dB.
- **Longer sinks cost phase margin.** Sinks of 240/1.5 lost 9 degrees and
  7 MHz through the mirror pole. We kept 160/1 and narrowed the NMOS cascodes
  instead, which raised the sampling-phase margin at slow from 53.8 to 57.0
  degrees.
- **vth too high at slow.** In ``ota_loop`` a 1/1 low-Vt diode gave 0.775 V at tt and 0.809 V
  at slow, which squeezed the top of the output range. A 1.9/2 diode spreads
  less and holds vth within 0.03 V of 0.75 V.
- **Loop-gain values lost between analyses.** ngspice drops vectors when an
  ``ac`` run opens a new plot, so ``ota_loop`` keeps its running worst values
  in control variables. Every measure starts from a failing value, and the
  measures that a loop without a crossover cannot find are listed as
  ``may_fail``.

DAC, DAC driver and clock generator
-----------------------------------

- **Plate A short of vref at slow.** With a standard PMOS in the vref gate,
  plate A reached only 0.94 V after 80 ns in ``dac_packet``. Near 1 V the NMOS is off and the
  PMOS has 1.0 V of drive against a threshold of about 1.1 V with body effect.
  The vref gate now uses a 40/0.35 low-Vt PMOS beside a 10 um NMOS.
- **Plate B kicked to -250 mV after each one.** A 4 um plate-A ground switch
  pulled plate A down faster than the plate-B ground switch could hold plate B
  (``dac_packet`` at tt).
  The plate-A ground switch is now 0.42 um (2 kohm, 2.3 ns with Cdac), and plate
  B stays above -66 mV in ``dac_settle`` at every corner.
- **Packet charge read wrongly.** In the first ``dac_packet``, integrating the
  current of an ideal 0 V source on the summing node rang under the
  trapezoidal rule, and under Gear it read the packet 1.3% low. The bench now
  drives the real integrator and reads each packet as a step of its output.
- **Non-overlap gap too short at fast.** The first clock generator gave 1.66 ns
  in ``dac_packet`` at fast, with p1e rising 0.12 ns after p2 fell. Two loaded stages in the
  early path and heavier MOS loads in the lead chain give 2.29 ns at fast and
  2.15 ns at ff, -40 C and 1.98 V.

Comparator and latch
--------------------

- **Kickback offset ate the overdrive.** With a 4 um input pair, inp dropped
  1.0 mV and inn 0.4 mV during evaluation at slow in ``comparator``, because the two inputs see
  unequal source impedances. The resulting 0.3 to 0.5 mV offset made a 0.3 mV
  overdrive decide wrongly. The pair was halved to 2 um, which brought the
  offset to 0.2 to 0.3 mV and slowed the slow-corner decision from 1.4 to
  2.4 ns.
- **Comparator bench voided by a failed measure.** The check for an opposite
  crossing of q found nothing in the last 1 mV cycle. A final large-overdrive
  cycle now gives every searched crossing.

Whole circuit
-------------

- **Integrator started off its operating point.** With only the output set by
  ``.ic``, the summing node floats in the operating point and started at
  -61 mV in ``dac_settle`` at tt, so the output jumped by 0.12 V once the loop closed. The benches now
  set the summing node to 0 V as well.

Full-scale trim
---------------

- **Trim search read the wrong codes.** The first ``trim`` runs at tt set the
  code bits with one ``alterparam`` line holding four assignments. ngspice
  applied only the first, so the searched full scales barely moved between
  codes (5.21 to 5.22 uA). A later run, after the bits became one ``code``
  parameter, set names that no longer existed, and ngspice went on at code 0
  without an error. The benches now take a single ``code`` parameter, the
  search sets it with one ``alterparam``, and ``cahlux.trim`` fails a run whose
  recorded trim inputs differ from the code it asked for.
- **Measures lost across the long phase 2.** The second transient of
  ``dac_settle`` opens a new plot, which drops the first run's measures, so the
  settling search found nothing. The values needed later are kept as control
  variables.

Drawn core
----------

- **Extraction added 4.7% to every MIM capacitor.** With full met4 squares
  over the top plates, Magic counted the met4-over-met3 overlap inside each
  capm as wiring between the two plates (43.5 fF on 913.8 fF of Cdac base,
  ``signoff extract`` of the array alone). The capm shields that overlap, but
  the packet, and with it the full scale, would have read 4.7% high on the
  extracted core against a 3% row. The met4 now touches each unit only at a
  via3 pad in one corner and runs in the channels, which leaves 0.3 to 0.9% of
  each group as wiring.
- **Integrating units cut off by the inner dummies.** With the two inner
  dummies beside the centre, their vss wires and the DAC band fenced ten Cint
  units into two groups and LVS failed. The inner dummies sit at the corners
  of the anti-diagonal, where they strap straight to the ring.
- **Unused OTA port.** LVS refuses a port without a label on a drawn shape, and
  the OTA leaves ``vbn`` unused. ``vbn`` is a short floating met1 piece at the
  OTA's edge, labelled and routed to the core's edge.
- **Circuit fault no longer reached the simulation.** The planted fault in the
  OTA's schematic (its cascode gates swapped) stopped being caught once the
  benches simulated the extracted core: the faulted copy no longer matched the
  layout, and its ``ota_loop`` runs ended on probes of the extracted net names.
  The fault now swaps ``vbpc`` and ``vbnc`` in the port list of the bias block,
  which stays schematic, and ``ota_dc_gain`` reads -94 dB at tt under it.

Drawn leaves and top
--------------------

Figures are from ``signoff run`` of each block's own configuration on the
drafts named, extracted (capacitance only), unless a note says otherwise.

- **Bias units in another model bin.** The common-centroid row needs two
  fingers of each PMOS bias unit, and 10 um fingers bin apart from the OTA
  tail's 20 um fingers. The tail read 100.9 uA at tt on the extracted bias
  block against 104.6 uA on the schematic. We kept the common centroid, since
  the settling budget is built on 100 uA, and drew the units as two fingers in
  the schematic too, which then reads 101.0 uA.
- **Cascodes at half their width.** The bias block's first LVS run failed with
  the cascodes at 20 um in place of 40 um, because the script took the total
  width as the width a finger. It now passes 20 um a finger.
- **Comparator offset over 1 mV.** A first comparator layout with one
  ABBA row for the pair missed its +1 mV decisions at tt. dn carried 3.38 fF
  of wiring against 3.19 fF on dp, and about 1% of imbalance there is 0.5 mV
  of offset. The comparator is now drawn as two exact mirror halves about its
  axis (dn 3.43 fF, dp 3.50 fF, outn 3.83 fF, outp 3.79 fF), and its +1 mV and
  -1 mV cycles resolve within 5% of each other.
- **Mirrored half on the wrong fingers.** Reversing the finger list to draw
  the comparator's east half made its gate bars span the wrong fingers (li1,
  contact and met1 spacing errors and unmatched gate nets). The half keeps the
  drawing order and maps its indices instead.
- **Via left out without a word.** A 0.30 um met2 track has no room for a via
  with its 0.085 um enclosure, and ``cuts()`` then places none, which showed
  only as an LVS open. The comparator's local via helper raises when nothing
  fits, and its tracks are 0.32 um.
- **Latch outputs unequal.** q carried 0.78 fF more wiring than qb, because
  the bitstream driver's gate strip ran the whole channel. It stops at the q
  track, which leaves 0.57 fF, the driver's own gate.
- **Gate contacts too close for separate npc.** The NOR pair's gate contacts
  in the clock generator sit closer than the npc spacing, so one npc strip
  runs along the whole contact band.
- **Resolve time doubles at slow when drawn.** Not a failure, but the largest
  move of a row: the drawn comparator resolves 1 mV in 5.7 ns at slow against
  2.5 ns on the schematic, with the wiring of its regeneration nodes. The
  limit is 10 ns.
- **Start-up bound refused at one crossing.** At ``ss_passives_low``
  (``make crossings`` on commit 9da3a9b, every block extracted) the ramp,
  floor and proof runs read lift rates of 11.99, 15.16 and 12.80 mV/us, more
  than the 25% apart that the bound accepts, so the bench gave no figure. The
  floor run reads its rate with the output near ground, where the lift is
  faster at that crossing. With the leaves as schematics the 26.5 us proof
  fired fewer than two packets, because a dark packet period at about
  12 mV/us is about 25 us. Not mended: the proof's length and the rates'
  agreement at this crossing stay open and are listed as pending.
- **The cycle-cost target stopped at the top's slow run.** The top's row holds
  at typical alone, so its run at slow reports a miss and exits 1, and the
  target stopped before printing its table. The target now fails only on a run
  that prints no full scale.

Real-number model
-----------------

- **Comparator decisions wrong at fast in the offset ramp.** The first ramp
  deck for the model's comparator offset ran with 1 ns steps and the default
  truncation tolerance. At fast it decided -3.9 mV as a one and +3.9 mV as a
  zero, and held DC inputs of 10 mV wrongly in some cycles. Runs at 0.05 ns
  and at 0.1 ns steps decided every cycle correctly, so the steps carried the
  regeneration through wrongly. The comparator bench never showed it, because
  it then ran at 20 ps (0.1 ns since, see below). The ramp deck sets ``trtol=1``, which decides every cycle
  of the DC cases correctly at a third of the cost of 0.1 ns steps, and the
  ramp runs 0.2 mV a cycle over 3 mV each way. Offsets read 0.30 mV at tt and
  slow and 0.40 mV at fast.
- **Mixed decisions at the trip point.** Near zero input the comparator
  alternates over about 0.4 mV, because the kickback of each decision shifts
  the next. The trip point is the middle of that zone on each ramp, and a zone
  wider than 1 mV fails the run.
- **A gain fault does not move the model.** The first candidates for the
  circuit fault that the model must catch lowered the OTA gain from the bias
  block: the NMOS cascode diode ten times wide (38 dB at tt) and that diode's
  gate on ``vbn`` (33.5 dB at tt). Under the second, the ``model`` bench still
  read 60.4 dB and an agreement of 0.28% at tt. Runs of
  ``cahlux.model.tone_sndr`` at 5.28 uA with the leak set to 0.3 over the gain
  gave 59.5 dB or more down to 30 dB of gain, 57.9 dB at 26 dB and 54.5 dB at
  22 dB. The planted fault starves the OTA instead. With the
  bias block's copy of the master 0.5 um wide, 62% of the packet is left
  unsettled at tt, the delivered charge depends on the starting output, and
  the agreement reads 1.55 to 2.42% over the corners. Since the model takes
  its parameters from ``dac_settle``, the fault is caught there (CI time, below).
- **Model fitted to its own comparison.** The first model bench took its full
  scale and pedestal from the whole circuit at 0.5 and 4.5 uA, two of the five
  levels it was then compared against, so the agreement (0.008 to 0.014% FS)
  checked only the bend between the ends. ``dac_settle`` now reads the packet
  and the pedestal as output steps a cycle at the decision instants, and the
  integrating capacitance from a known 1 uA into the summing node (4.05 pF at
  tt, the wiring between the plates included). The model takes these at each
  code and finds its own code. In the clean-clone CI run of commit 0fc9941
  the agreement read 0.22% FS at tt, 0.04% at slow and 0.12% at fast, with
  predicted full scales 0.27% under, 0.01% over and 0.12% under the whole
  circuit's fitted ones. At tt and slow the model's code (1001, 1111) is one
  step above the ``trim`` bench's (1000, 1110). The target lies near the
  midpoint of those two codes, and the predicted full scales of the lower
  code sit 0.2 to 0.5% under the whole circuit's (5.2205 against 5.2454 uA
  at 1110 at slow), enough to tip the pick.
- **Settling measure voided by an unsettled packet.** Under the bias fault the
  ``dac_settle`` measure of the settling time found no crossing, because the
  output never entered the 0.1% band. The run gave no value, and signoff does
  not count a run without a value as a catch. The bench now takes the last
  time point outside the band within phase 2, so an output still outside it
  reads the whole phase (95.9 ns at tt under the fault). The normal figure
  moved from 36.00 to 35.90 ns at tt, one 0.1 ns step.
- **Trim search end saturated at fast.** At fast the lowest trim weight has a
  full scale of about 4.05 uA, so the 4.5 uA level of the search's low end ran
  every decision as a one and the fit read 4.22 uA. The search still found
  0000 there, but only because the line through a wrong end landed on it. The
  search now starts from the highest weight, predicts the code from the
  capacitor weights, and measures its neighbour when the prediction misses by
  more than half a step. A level with every decision a one fails the run.

CI time
-------

- **CI ran over its budget on a slower machine.** A clean clone took 4567 s
  and about 540 CPU-minutes on another 8-core machine of this kind, and three
  whole-circuit benches reached signoff's 30-minute time-out. About 15,000
  whole-circuit cycles ran, with up to 18 ngspice at once. We cut the work
  with these levers, each checked in a full run:

  - Pools. The ``model`` and ``trim`` benches ran six-wide pools at each
    corner beside signoff's own runs. The ``model`` and ``trim`` benches now
    run one ngspice at a time and ``modulator_dc`` two, so at most three more
    run at once than signoff's one a core.
  - No whole-circuit trim search in the model. Before, the model bench ran the
    trim search and five single-level runs, about 1150 whole-circuit cycles a
    corner. It now runs ``dac_settle`` at two or three codes and the five
    levels in one run of 150 cycles (20 counted a level).
  - The bias fault on ``dac_settle``. Before, it reran the whole model bench
    at three corners (about 3450 cycles). Now it reruns ``dac_settle``, and
    the three faults together took 106 s.
  - Trim. The search ran up to five codes of 100 cycles and the found code
    again with 120 counted cycles a level, about 760 cycles a corner. The
    residual charge counts every packet, so the 40-cycle run of the found code
    gives its figures, and the search runs two or three codes.
  - Records. ``modulator_dc`` settles 2 cycles a level in place of 10 (650 to
    610 cycles), and ``pd_bias`` counts 60 cycles a level in place of 120. In
    the first run with them the dark ones-density read 0.915% at slow (0.91%
    before), the photodiode node 7.98 mV at fast (7.98 mV), the worst
    linearity 0.024% FS at fast (0.022% at slow before) and the input range
    5.265 uA at fast (5.27 uA). ``pd_bias`` then went to 40 counted cycles
    (100 cycles in all), which read 7.147 mV and 1.020% at tt against 7.145 mV
    and 1.019% at 60, and then to 5 settling cycles (90 cycles).
  - Comparator bench. A 0.1 ns step limit in place of 20 ps gave 0.794 ns at
    tt and 2.472 ns at slow against 0.785 and 2.481 ns, at a fifth of the
    cost.
  - ``dac_packet`` at reltol 1e-4 with KLU in place of 1e-5 took half the
    time. At tt and fast the gaps, the order margin and the edges moved by
    0.005 ns at most and the lowest plate B by 0.015 mV.
  - ``power_up`` ends 25 cycles after the loop has regulated for 100
    decisions in a row with two packets, read as the post step reads them, and
    runs all 650 cycles when it has not. At slow it ended at 95 us and read
    53.21 us with nine packets in the ramp, as the full record did, and at tt
    it ended at 65 us and read 31.21 us against 31.01 us (one cycle, from the
    time steps that the pauses force).
  - ``modulator_dc`` alone at slow took 398 s on this machine. The slower
    machine ran ``power_up`` at tt alone at 1.3 s a cycle, and this one at
    about 0.58 s a cycle (325 cycles in 188 s), so the slower machine would
    take about 15 minutes, half the bench's 30-minute time-out. It is now a command bench that runs the first three levels and
    the last two in two runs side by side with the trim bench's decks, so its
    longest run is 366 cycles.
  - Solver. See the next note.

  With all of them the clean-clone CI run of commit 0fc9941 ran 4725
  whole-circuit cycles in 567 s of wall time and 62 CPU-minutes on this
  machine, and its longest bench, ``power_up`` at slow, took 332 s beside the
  others.

- **Early-ended start-up record padded with zeros.** The first ``power_up``
  with an early end stopped at 65 us at tt, but its post step found fewer than
  two packets inside the window. ``linearize`` builds its grid to the stop time
  of ``tran`` (130.21 us), so the record ran on past the last computed point
  with zeros, and vth read 0 V at the last edge. The deck now copies the
  linearized vectors up to the last computed point into a plot of its own and
  writes that. At tt it then read 31.21 us, and at slow 53.21 us with nine
  packets in the ramp, as the full record did.
- **CI printed no CPU time.** The first ``.ci/run`` with a CPU line printed
  0 s, because ``times`` ran in a command substitution, whose subshell has no
  finished children. It now writes ``times`` to a file from the script's own
  shell.
- **Tolerances that moved the transfer.** We tried looser settings on 50
  cycles of ``modulator_dc`` at tt, first at 0.5 uA and then at 4.5 uA, and
  read the ones-density by residual charge. A 20 ns step limit took 12% of the
  time points off but moved the density at 4.5 uA from 0.748744 to 0.752246
  (+0.47%, more than the 0.15% margin of ``conversion_gain_tt``). reltol
  2e-3, trtol 10 and chgtol 1e-13 each moved the density at 0.5 uA by 3 to
  50%. A 10 ns limit moved it by 0.005% for 6% fewer points, and the KLU
  solver read 0.748746 and took 15 to 30% off the time. In the full CI run
  the 10 ns limit (with KLU) moved the linearity at fast from 0.024 to
  0.188% FS, more than a tenth of its margin, so the 5 ns limit stays. KLU
  went in where the full runs at both solvers held every figure (below).
- **KLU moved the start-up and the model.** We ran the whole configuration
  with the sparse solver and again with KLU in the whole-circuit decks,
  ``dac_settle`` and ``sum_offset``. The ``modulator_dc``, ``pd_bias``,
  ``trim`` and ``sum_offset`` figures moved by less than a tenth of their
  margins (linearity 0.012 to 0.015% FS at slow, trimmed full scale by
  0.0003 uA, the three-sigma dark density 0.549 to 0.548%). Two did not. At
  slow ``power_up`` fired no packet during the supply ramp in place of nine
  and read 26.6 us in place of 53.2 us. Under KLU ``dac_settle`` predicted
  5.3533 uA at code 1001 at tt in place of 5.3507 uA, which moved the
  agreement from 0.20 to 0.14% FS and the lowest SNDR of the window from 59.97
  to 60.48 dB. ``power_up`` and ``dac_settle`` therefore stay on the sparse
  solver, and the other whole-circuit decks and ``sum_offset`` use KLU.
  The count of stray packets during the ramp, and with it the start-up time,
  follows numerical detail, so the 53.2 us at slow is one draw of it, not a
  bound. The SNDR of a first-order loop changes by up to 1.5 dB for a 0.05%
  change of full scale at one tone phase, which is why the row takes the
  lowest of fifteen points.
- **Start-up read as a draw.** ``power_up`` read the start-up from one record
  of the supply ramp and what followed, so the figure followed the state that
  the ramp happened to leave. At slow nine stray packets fired during the ramp,
  left the output at 13 mV and the summing node at 0.09 V at the end of the
  ramp, and the lift took until 53.2 us. Under KLU no packet fired and the same
  corner read 26.6 us. A part at tt whose ramp leaves strays behind would take
  as long as the slow one, which the bench did not show. Every stray moves the
  summing node about a sixth of the way to vref while the output sits at its
  floor, and plate B is grounded every phase 1, so no ramp leaves the summing
  node above vref. ``power_up`` now composes a bound from three runs: the ramp
  and 10 us after it (strays counted, the state after the ramp checked against
  the floor run's, the lift rate read), a run at full supply from the output
  at ground and the summing node at vref (its level and lift after 13.4 us),
  and a proof run from 30 mV under vth to the second packet. The lift between
  the floor run's end and the proof's start is the distance over the lowest of
  the three rates, which must agree within 25%.
- **Proof run fired by the latch's start state.** The first proof run started
  10 mV under vth to save cycles, and at slow it fired at its second decision,
  at 0.21 us, where 10 mV of lift takes 0.73 us. The latch's state from the
  operating point, not the output, fired that packet, and the bound would have
  been short by the difference. The proof now starts 30 mV under vth, about
  ten cycles of lift, and a first packet before the third decision fails the
  run.
- **Loop gain stopped short of the offset's range.** ``ota_loop`` held the
  output at vth - 0.30 V, vth and vth + 0.435 V, but the comparator's trip
  point moves the range that the loop uses. Over 30 mismatch samples at each
  corner the trip point's mean less and plus three sigma were -35.6 and
  +28.4 mV at tt, -36.5 and +28.8 mV at slow, and -35.1 and +28.2 mV at fast
  (sigma 10.66, 10.88 and 10.55 mV), so the spread hardly moves with the
  corner. The bench now holds the output at vth - 0.337 V and vth + 0.464 V at
  every corner. At fast the lowest level, 0.387 V, takes the gain from 66.9 to
  63.0 dB in both phases, the lowest of the three corners. The gain stays above the 60 dB
  of the specification, but the 6 dB that the plan designed for does not hold
  at the bottom of the widened range at fast.
- **SNDR read over the model's own window.** The model bench took the SNDR
  over its code's predicted full scale plus and minus half a trim step at
  three tone phases, 15 points, and read 60.1 dB at tt. The trimmed rows allow
  5.22 to 5.38 uA, wider than that window and offset from it at tt, and three
  phases read high. The bench now screens the whole window with a NumPy copy
  of the model's update, term for term and with the ten digits that Icarus is
  given, and runs the eight lowest points in Icarus, whose bitstreams must
  equal the screen's. On the model parameters of the clean-clone run of
  4a29071 (``make sndr-grid`` and the same reading at other grid sizes), the
  lowest point was:

  .. list-table::
     :header-rows: 1

     * - Full scales x phases
       - tt (dB)
       - slow (dB)
       - fast (dB)
     * - 65 x 32
       - 59.10
       - 59.71
       - 59.99
     * - 97 x 48
       - 59.10
       - 59.41
       - 59.16
     * - 129 x 64
       - 58.94
       - 59.34
       - 59.32
     * - 193 x 96
       - 59.10
       - 59.41
       - 59.16
     * - 257 x 128
       - 58.91
       - 59.16
       - 59.32

  From 65 x 32 to 129 x 64 the slow corner moved by 0.37 dB, over the 0.3 dB
  that we allow, so the bench takes 129 x 64. From there to 257 x 128 the
  lowest moved by 0.03, 0.18 and 0.00 dB. The 97 x 48 grid, whose points lie
  off the others, read 59.16 dB at fast, 0.16 dB under the finer grids there,
  so the row's figure can sit up to about 0.2 dB above the lowest of a denser
  grid. Every grid stays above 58.9 dB. The screen adds about 60 s of one core
  a corner.
- **Start-up bound against one record and the other solver.** ``make
  power-up-check`` ran one record of the ramp and the 120 us after it at slow,
  read as the former bench read it, beside the bound, and the bound under KLU
  at the three corners. The full record read 53.21 us with nine strays in the
  ramp, under the bound of 55.60 us from the same run. Under KLU the bound read
  48.07, 56.25 and 46.84 us at tt, slow and fast, against 48.05, 55.60 and
  46.89 us with the sparse solver in the clean-clone run, although KLU fired
  no stray at slow where the sparse solver fired nine. The three lift rates of
  each run agreed within 20%, the floor run's being the highest, because the
  OTA is still recovering from saturation at its end.
- **CI over its budget on the slowest machine.** The clean-clone run of
  commit 4e28dfd took 1962 s and 226 CPU-minutes on the slowest machine of
  this kind, 3.46 times the run where it was made, and ``power_up`` at slow
  took 1211 s. The same commit took 658 s and 71 CPU-minutes here, and its
  longest runs were ``power_up`` at slow (392 s), the ``model`` bench at slow
  (282 s) and ``modulator_dc`` at slow (281 s). We judge a run here at 3.5
  times its figures: at most 514 s, 68 CPU-minutes and 257 s for a bench.
  Three runs tried to meet that, each a clean clone with an empty HOME.

  1. ``power_up`` as the bound of three short runs, ``modulator_dc`` in three
     parts, the model's search without the settling runs and its transistor
     levels beside its other block runs, ``pd_bias`` at 25 counted cycles a
     level (tt figures within 0.002 mV and 0.002% of the 40-cycle run), the
     project rows longest bench first, and the tests and the core's
     configuration beside the whole circuit: 640 s, 74 CPU-minutes, longest
     run ``modulator_dc`` at slow, 304 s. Up to about 20 ngspice ran at once,
     and a whole-circuit cycle cost 1.25 s in place of 0.7 s.
  2. The command benches share six ngspice slots: 605 s, 65 CPU-minutes,
     longest run ``modulator_dc`` at fast, 412 s, most of it waiting for a
     slot.
  3. Commit 75a34ba, with the model's transistor levels at two settling cycles
     a level (agreement within 0.014% FS of the ten-cycle run) and the SNDR
     screen at 129 x 64: 552 s, 61 CPU-minutes, longest run the ``model``
     bench at slow, 317 s.

  At 3.5 times the third run is 32.2 minutes and 214 CPU-minutes, and its
  longest bench 18.5 minutes, so the CPU budget holds and the wall time and
  the longest bench do not. Runs differ by several percent from one to the
  next on this machine: commit 4424ba6, whose code is that of 75a34ba, took
  606 s, 65 CPU-minutes and 368 s for the ``model`` bench at tt, and commit
  983c752 took 731 s, 80 CPU-minutes and 453 s for the ``model`` bench at tt,
  all with the same figures. At 3.5 times the last is over the CPU budget as
  well. The whole-circuit cycles (4152) are fixed by the rows:
  120 counted cycles a level at five levels and three corners in
  ``modulator_dc``, five mismatch samples in ``pd_bias``, and the ramp and
  proof of ``power_up``. The spec group used about 6.9 of the 8 cores on
  average, so the wall time follows the CPU time, and the faults add 56 s
  after it. ``sum_offset`` costs about 600 time points a cycle at reltol 1e-4,
  which it needs (see its note), so its 30 samples take about 400 CPU-s.

  With every leaf drawn, clean-clone commit 9a7f27e took 570 s and 64
  CPU-minutes, longest run the ``model`` bench at slow, 321 s. It adds the
  flat top's bench (244 cycles at tt, 144 s) and the five leaf configurations
  beside the whole circuit, and keeps the leaves' schematics in the corner
  benches because an extracted cycle costs 1.11 to 1.23 times more
  (``make cycle-cost``). With the top's bench cut from 244 to 84 cycles
  (commit 336940b, the same figures) a clean clone took 585 s and 65
  CPU-minutes, longest run the ``model`` bench at tt, 301 s, within the
  spread of runs here.

  The four-channel part put the multiplexer (108 devices beside the
  modulator's 245) into every whole-circuit run, added the crosstalk run
  (three levels of 24 cycles at reltol 1e-4 a corner) and the switch
  sequence's four visits of 260 cycles at tt. The clean-clone run of commit
  dddedfa took 1016 s and 112 CPU-minutes, longest run ``modulator_dc`` at
  tt, 747 s. Commit 6595947, with the crosstalk run at 20 counted cycles in
  place of 60, took 996 s and 104 CPU-minutes, longest run the ``model``
  bench at tt, 696 s, most of it waiting for ngspice slots. At 3.5 times that
  is 58 minutes, 364 CPU-minutes and 40.6 minutes for one bench, so no part
  of the budget holds and the longest bench would pass signoff's 30-minute
  time-out on the slowest machine. The whole-circuit cycles went from about
  4400 to about 5600, and each costs about 40% more. A clean clone of commit
  67bc70b, whose circuits and benches are those of 6595947, took 973 s and
  106 CPU-minutes, longest run ``modulator_dc`` at tt, 719 s, with the same
  row figures.

Drawn routes
------------

- **The drawn routes moved the model's agreement.** With the route loads of
  the drawn top in place of the estimates, ``model_agreement`` at fast rose
  from 0.20% FS (the earlier clean-clone run) to 0.43% FS against a limit of
  0.5%, in clean-clone commit 9a7f27e. The cause is the integrating
  capacitance that ``dac_settle`` reads from the light step over two cycles.
  It read 3.526 pF at fast with every new route, against 3.537 pF in two runs
  of the model bench at fast that took only half of the change each (the old
  phase, plate and decision values with the new bias and logic routes read
  0.12% FS, and the new values without the bias and logic routes read
  0.14% FS). A 0.3% move of that reading is 0.17 mV of the 57 mV light step,
  and the predicted full scale follows it (5.291 against 5.318 uA fitted).
  The row is met. The two-cycle light step is the weak point of the model's
  full scale and is not changed here. Read over later cycles in a copy of the
  bench (two cycles from 1805 ns and from 2205 ns), the integrating
  capacitance rises by about 0.5% at every corner and then holds (tt 4.033,
  4.053, 4.053 pF; slow 4.590, 4.613, 4.617 pF; fast 3.526, 3.534, about
  3.541 pF), so the reading two cycles after the light comes on is not yet
  settled. At tt the model's full scale is already 0.09% over the fitted one,
  so reading later alone would move tt's agreement to about 0.4% FS. Some
  other term of the packet or pedestal offsets the low reading there, and it is
  not found yet. With every leaf extracted
  (``make extracted``) the row reads 0.14% FS at fast.
- **The drawn clock lines are lighter than estimated.** p1e and p2e carry
  8.2 and 5.4 fF of route against 20 fF estimated, and p1 46 fF against 30 fF.
  The shortest gap at fast fell from 2.30 to 2.28 ns on the schematic leaves.
  The SNDR row's lowest point rose from 58.9 dB (tt) to 59.5 dB (fast) with
  the model parameters that the new block runs gave.

Four-channel front end
----------------------

Unless a clean-clone commit is named, the figures below come from single
bench runs (``signoff sim``) on the working tree of that step, with the
integrator core extracted and the other blocks as schematics.

- **Retiming flip-flops lost their state in the loop.** The first multiplexer
  retimed ``ch`` with a transmission-gate master-slave flip-flop a bit. On its
  own bench (20 ps steps) it held, but in the whole circuit (``modulator_dc``
  at tt, 5 ns print step, KLU) it flipped to a wrong code for about 100 ns
  after some falling edges of the delayed clock, 12 times in a 260-cycle
  visit, with ``ch`` steady. The wrong channel's photodiode reached the
  summing node, so linearity read 0.364% FS, crosstalk 1.47% FS and the
  switch sequence's channel 1 word differed from the model by 0.78% FS. The
  storage nodes float while both transmission gates of a stage are off, and
  a slow delayed clock leaves them floating for a long time. Each bit is now
  one latch that is transparent while the delayed clock is high, with a weak
  keeper (4 um gate) that holds the node at all other times. The sequencer
  changes ``ch`` within 10 ns of the rising edge, before the latch opens, and
  keeps it for the whole cycle, so a latch retimes as the flip-flop did. The
  same bench then read linearity 0.0011% FS and crosstalk 0.0025% FS at tt,
  and the sequence agreed with the model within 0.09% FS. The cell also lost
  16 devices.
- **Keeper too strong at slow.** With a 1 um keeper and minimum pass gates
  the latch node reached only 0.59 V at slow (1.62 V, -40 C) when ``ch`` rose,
  and ``inmux`` found no switch edge. The pass gates went to 0.84 um and the
  keeper to a 4 um gate, about twenty times weaker. All three corners then
  moved the switches 11.7 to 17.8 ns after the edge on the schematic.
- **The multiplexer bench changed ch in phase 2.** Its first stimulus moved
  ``ch`` 150 ns after a rising edge, which a flip-flop takes at the next edge
  but a latch passes at once while its clock is still high. The bench now
  moves ``ch`` 2 ns after a rising edge, as the sequencer does.
- **Crosstalk below the reading's floor.** Read as the difference of two
  ``modulator_dc`` levels in different runs, the crosstalk at tt was 0.0045%
  FS, and the same levels read with the fitted packet step in place of the
  nominal one gave the same difference, so the step's error is not the cause.
  With reltol 1e-5 the lit and dark levels of one run agree to 1e-6 in
  density, and the block bench gives the idle switches 0.0002 nA of leakage at
  tt, so the figure was numerical. The crosstalk got a run of its own, dark,
  lit and dark at 60 counted cycles (4 settling), with the lit level read
  against the mean of the two dark ones and the fitted packet step. In the
  clean-clone run of commit dddedfa that read 0.0023 to 0.0102% FS, over the
  0.01% limit at fast, and the two dark levels of one run differed by up to
  0.014% FS, so the default tolerance itself sets the floor. At reltol 1e-4
  with 20 counted cycles the crosstalk read 0.00005% FS at fast and 0.0005% FS
  at tt, and the dark levels agreed within 0.0015% FS, at about the cost of
  the 60-cycle run. The crosstalk run now takes that tolerance.
- **The multiplexer costs about 40% of a cycle.** With the flip-flop version
  (124 devices) beside the modulator's 245, one ``pd_bias`` run at tt took
  49 s of one thread against 35 s with a stub of eight switches. About 60% of
  the rise comes from the devices alone and 40% from the time points around
  the delayed clock edges (the same deck with the multiplexer's clock tied low
  took 43 s).
- **The integrator's configuration lost its loop-gain bench.** With the
  multiplexer in ``ota_loop``, the clean-clone run of commit dddedfa failed
  ``signoff/integrator.toml``: ngspice stopped on an unknown subcircuit
  ``inmux``, because that configuration lists the integrator alone and
  includes only the bias and comparator schematics. ``cells/inmux.spice`` is
  now in its ``[spice]`` include, and the row read 69.5 dB at tt again.
- **The first multiplexer cell held a subcircuit a channel.** LVS against one
  block needs one ``.subckt``, so the channels were written out flat.
- **The first multiplexer layout was 171 um long.** The flip-flops' NMOS and
  PMOS risers could not share a column under a strict no-overlap rule. Risers
  now share a column where the track order allows it, at most six nets deep,
  and the slow inverters share islands, which gave 116 um.
- **Drawn risers of one net failed m1.2 and via.2.** A PMOS and an NMOS riser
  of the same net landed side by side on one track. The landings of a net are
  merged before the vias are cut.
- **The extracted switches moved late.** The drawn cell retimed at up to
  45 ns at slow, against 30 ns on the schematic, from the wiring on the delay
  inverters. Their gates went from 10 to 8 um (NMOS) and 4 to 3 um (PMOS), and
  the extracted window is now 16 to 28 ns.
- **Break before make was unbalanced.** The summing node floated 5 ns at slow
  while the margin at fast was 0.45 to 0.8 ns. Only the rising edges of the
  wait inverters are slow now, with PMOS gates of 0.75 and 3 um.
- **Sequencer bench names.** Icarus refused ``pure`` and ``source`` as names,
  which it takes as keywords, and the SDC's ``get_ports ch*`` would also have
  caught an output named ``channel`` and held it to 10 ns. The names became
  ``clean``, ``maker`` and ``tag``. The bench also counted one kind of failure
  twice, and now clears its allowance after the first.
- **A visit's first decision was a coin flip.** With the integrator output set
  to 0.75 V the first edge found it on the threshold (0.7508 V at tt). The
  visits start it at 0.65 V, on the transistors and the model alike.
