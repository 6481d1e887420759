Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the
specification and the plan, and each worked concrete cases through it: headroom,
range, stability and start-up at the worst corner, the switch sequence, the
budgets and the CPU time of the longest run. A second reading of the plan
added three cases. The plan was fixed before design work started, and each
finding below names the run that covers it. The figures in the failing cases
are the reviewers' hand and bit-true estimates, not runs of this project.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Plate A of Cdac falls about 1 ns after p2 while plate B floats until p1e
       rises, so plate B is kicked to about -0.96 V, its switch junctions
       forward-bias and 19 to 26% of the packet is lost. Cped has the same race
       at the start of phase 2.
     - serious
     - Early phases p1e and p2e lead at both edges and switch plate B. Plate A
       moves only on p1 and p2, with ``ah = p2 and d`` and
       ``al = p1 or (p2 and not d)``. Cped follows the same rule.
     - project rows ``plate_b_floor`` and ``phase_order`` on ``dac_packet``;
       ``dac_settle`` prints the lowest plate-B voltage; ``conversion_gain_tt``
   * - With ``pd`` split from ``inn`` the loop-gain bench has no DC operating
       point, so the OTA is measured at a rail or in triode. The split also
       drops the OTA input capacitance from the summing node.
     - serious
     - Two-injection loop gain at the OTA gate with every load in place and a
       bench-only DC servo (inductor and level shift). Figures are the worst
       of three output levels.
     - ``ota_loop`` at every corner
   * - The output window ignored the phase-1 ramp and the packet kick. At slow
       the OTA slews 0.62 V, so 80 uA of tail and a 9 ns time constant miss
       80 ns.
     - serious
     - vth 0.75 V, window 0.42 to 1.18 V with gain, 100 uA tail, time constant
       at most 7 ns. ``dac_settle`` starts from vth + 1.5 r with the kick.
     - ``dac_settle``, ``ota_loop``; output extremes printed by ``modulator_dc``
   * - A 0.13 V floor on the folding nodes leaves the NMOS sinks in their
       linear region at ff and 85 C and costs 6 to 12 dB of gain.
     - serious
     - Folding nodes at least 0.23 V at fast and hot. The input pair gets its
       own n-well tied to the tail so the tail fits 1.62 V at slow and cold.
     - ``ota_loop`` at every corner prints the folding nodes; crossing run at
       ff, 85 C and 1.62 V
   * - The SNDR budget came from the linear model. A bit-true modulator gives
       59.4 to 60.1 dB at the high-cap packet scale, 1.4 dB above the limit.
     - serious
     - Budget from bit-true runs, the smallest Cdac that keeps the range row,
       and a full-scale trim in the DAC if the model misses.
     - ``sndr`` row of the ``model`` bench at every corner, and the spectrum
       code's known-answer tests
   * - A whole-circuit cycle costs 700 to 1000 time points, not 200 to 400.
     - serious
     - Rebase the CPU budget on the first typical run, run corners side by
       side, split ``modulator_dc`` if one corner takes over 10 minutes.
     - CI wall time printed by ``.ci/run``
   * - A 10 um MIM unit is 206 fF with its perimeter term, which puts the
       typical full scale at the edge of its 3% row.
     - minor
     - 9.85 um units. Cped is sized from the measured injection.
     - ``conversion_gain_tt``, ``input_range``
   * - The pedestal is 90 nA, not 75 nA, and the OTA moves about 1.24 pC at the
       start of phase 2, not a 0.3 V step.
     - minor
     - Budget table corrected.
     - ``dac_settle``
   * - From an empty integrator the pedestal needs about 170 cycles to reach
       vth, and each stray packet during the supply ramp adds about 67 cycles.
       A 500-cycle bench could not see a start-up between 91 and 100 us.
     - minor
     - ``power_up`` runs 650 cycles and prints the packets fired during the
       ramp.
     - ``power_up`` at every corner

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Plate B is grounded in phase 1 and joins the summing node in phase 2,
       so a summing-node offset V adds Cdac x fclk x V (6 nA per mV). A
       pedestal sized for switch injection alone can be cancelled by the OTA
       offset, and the integrator then parks at a rail in the dark while every
       locked row passes.
     - serious
     - Cped (12 fF, sharing the plate-B switches of Cdac) is sized for the
       measured injection plus a 5 mV offset. Its 60 nA at tt covers about
       9 mV. The range at the low-cap corner stays at 5.24 uA, so larger Cdac
       units were not needed.
     - project rows ``dark_regulation`` (five mismatch samples at typical) and
       ``dark_regulation_corners``, both on the dark ones-density of
       ``pd_bias``; ``power_up`` at every corner
   * - The -3 dBFS tone's crest can dwell near two thirds of full scale for a
       MIM value between the typical and slow corners, where the third
       harmonic of the quantisation error falls in band and SNDR drops to
       about 56 dB. The three corners step over a dip 0.4% wide.
     - serious
     - The model must report SNDR as the lowest over a fine sweep of full scale
       between the capacitor corners, and the DAC full-scale trim must have
       enough range to move a part off the dip.
     - ``sndr`` row of the ``model`` bench, the lowest over the trim window
       and three tone phases at every corner; the model's sweep of full scale
       (``make sweep``) puts the two-thirds dip at 6.37 to 6.50 uA, where the
       trim moves every part away from it
   * - The gain bench held its lowest point at a fixed 0.42 V while vth has
       no tolerance budget. A supply divider would give 0.675 V at 1.62 V, and
       the loop's output would then reach below the measured range.
     - serious
     - ``ota_loop`` reads vth from the bias block at each corner and measures
       at vth - 0.30 V, vth and vth + 0.435 V. vth comes from a low-Vt diode
       fed by the master current and spans 0.719 to 0.782 V over the corners
       and crossings, with no supply or poly-resistor term.
     - ``ota_loop`` at every corner; crossing run at ff, 85 C and 1.62 V
       (66.6 dB at the low end)

Second review round
-------------------

The full-scale trim and the plan for the drawn core were reviewed once more
against the landed cells and the sign-off table of the first landing. A
bit-true sweep of full scale found the first case below. The figures in the
failing cases are the reviewer's bit-true and hand estimates, not runs of this
project, except where a run is named.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A fixed packet misses the SNDR row between the corners. Where the crest
       of the -3 dBFS tone dwells near a simple fraction of the ones-density
       the first-order error turns tonal. Bit-true runs over full scales of
       5.15 to 6.95 uA give 57.1 dB at 5.81 uA, 57.6 dB at 6.15 uA and
       56.3 dB at 6.54 uA, about 5% of the full scales that the MIM spread
       allows, while the three corners pass.
     - serious
     - A 4-bit full-scale trim in the DAC sets the crest midway between the
       4/5 and 5/6 fractions, a full scale of 5.30 uA (window 5.22 to
       5.38 uA).
     - ``trim`` bench, project rows ``trimmed_full_scale`` and
       ``trimmed_range`` at every corner; the ``sndr`` row over the trim
       window
   * - A DAC drawn from small equal units loses the range row at the default
       code. A 3 um square scales by 0.83 at the low-cap corner against 0.87
       for the 9.85 um unit, so the range at fast would be about 5.0 uA.
     - serious
     - The base is three 9.85 um units and one 12.33 um square, and each bit
       is a single square (3.06, 4.39, 6.27 and 8.93 um). At 0000 the packet
       keeps the corner factor of the six units it replaces.
     - ``input_range`` at 0000 at every corner
   * - A standard transmission gate cannot pass vref to a trim plate at slow.
       The NMOS is off near 1.0 V and a standard PMOS is at its threshold, so
       the bit plates stall about 0.2 V short and creep, and settling fails at
       codes with many bits in.
     - serious
     - Every trim gate uses the low-threshold PMOS of the plate-A reference
       gate, sized for twice its time constant.
     - ``dac_settle`` prints each bit plate at the fall of p2e; run at the
       lowest and highest code at slow, fast and the slow, low-cap crossing
       (crossing-runs note)
   * - An unprogrammed part presents 0000. With codes rising from 0.76 of the
       packet, 0000 would give a full scale of 4.02 uA at fast, and the rows
       stated before any trim would fail.
     - serious
     - The binary weight is ``trim`` xor 1110, so 0000 gives base plus 14
       steps, the untrimmed 1.20 pF. Those rows are measured at 0000.
     - ``linearity``, ``conversion_gain_tt`` and ``input_range``, every bench
       at 0000
   * - The trim window was set with a 0.10 uA pedestal, while the measured
       pedestal is about 0.06 uA. The crest fractions then sit at 5.19 and
       5.41 uA.
     - minor
     - Target 5.30 uA, window 5.22 to 5.38 uA.
     - ``trimmed_full_scale``
   * - A trim write between the fall of p2 and the rise of p1e after a one
       switches bits out while plate B floats, and kicks it to about -0.86 V.
     - minor
     - Each trim input passes through a latch in ``dacdrive`` that is
       transparent only in phase 1, when plate B is grounded.
     - not run as a case: the latch sits in ``dacdrive`` and every bench holds
       the code static
   * - The pad route of the summing node and the route from the output to the
       comparator lie outside the drawn core, and would be lost with the core's
       wire estimates.
     - minor
     - Both stay as loads in the top cell.
     - ``phase_margin_sampling`` on the extracted core

Third review round
------------------

After the second landing the plan gained the whole modulator drawn and the
four-channel front end. The reviewer had the specification, the plan, the
landed cells and their figures, and read the landing itself first. Findings 17
to 22 bear on the landed design and are fixed. Findings 23 to 26 bear on the
four-channel front end and are fixed in it.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The model took its full scale and pedestal from the whole circuit's
       transfer at 0.5 and 4.5 uA, two of the five levels it was then compared
       against, so the agreement row checked only the bend between the ends.
     - serious
     - ``dac_settle`` measures the packet and the pedestal as output steps a
       cycle and the integrating capacitance with a known 1 uA into the
       summing node. The model takes full scale and pedestal from these, finds
       its own code from them, and the whole circuit only compares.
     - ``model_agreement`` at every corner; the model bench prints its
       predicted full scale and pedestal beside the fitted ones
   * - The pedestal must cover the summing-node offset (Cdac x fclk x V,
       6 nA a millivolt), but mismatch was sampled five times, on two
       whole-circuit rows.
     - serious
     - ``sum_offset`` reads the dark charge a cycle and one packet in a short
       block run, with 30 fixed-seed mismatch samples.
     - project row ``dark_offset_3sigma`` (mean less three sigma); the
       offset-runs note
   * - The trim search read ones-density from the residual integrator charge,
       which a tester cannot see.
     - serious
     - The datasheet's procedure counts the bitstream, with the count that
       resolves half a trim step.
     - trim-count note (``make trim-count``), at each corner, outside CI
   * - CI failed in a clean clone on another machine of the same kind:
       4567 s and about 540 CPU-minutes, three whole-circuit benches at
       signoff's 30-minute time-out, up to 18 ngspice at once.
     - serious
     - About a third of the whole-circuit cycles: no trim search in the
       model bench, the model-moving fault on ``dac_settle``, command benches
       one ngspice at a time, shorter settling and counts where the residual
       charge allows, ``power_up`` ending once the loop regulates, and the KLU
       solver where it moves no figure. ``modulator_dc`` runs its levels in
       two runs side by side, so no bench nears half its time-out.
     - cycle table and CI time in the read-me; CI-time note in the design notes
   * - At twice the schematic's cost a cycle, the first release's rows alone
       take about 29.5 minutes, and the drawn leaves and the four-channel rows
       add about 20 more.
     - serious
     - At most 1.5 times the schematic's cost a cycle once every leaf is
       drawn, leaf configurations side by side, the four-channel top in place
       of the single-channel top, the switch sequence in CI at M = 1 and
       typical only.
     - ``make cycle-cost``: an all-extracted cycle costs 1.11 to 1.23 times
       the schematic leaves' and the flat top 1.09 to 1.15 times. The leaf
       configurations and both tops run side by side in CI. Every
       whole-circuit bench runs ``cahlux4`` on channel 0, and the model bench
       runs the switch sequence at M = 1 and typical. ``make sequence`` runs
       the other corners and M = 8. CI time and the budget, which is not met,
       are in the read-me
   * - The top's LVS would fail on the route estimates held in the cells
       (``cw_pad``, ``cw_comparator`` and twelve more in the clock generator,
       DAC driver and comparator).
     - serious
     - The estimates are subcircuits in ``benches/routes.inc`` that each
       bench places on the top's nets by their flattened names
       (``xdut.p1``). The cells hold devices only.
     - every bench; ``modulator_dc``, ``dac_settle``, ``dac_packet``,
       ``comparator`` and ``ota_loop`` at tt gave the same figures to the last
       printed digit before and after the move
   * - A latch on ``clk`` moves the multiplexer about 1 ns after the rising
       edge, while p2e falls 1.5 to 2 ns after it at slow, so about 3 fC is
       trapped on the summing node.
     - minor
     - Retime ``ch`` on ``clk`` delayed by 10 to 40 ns, inside phase 1.
     - project rows ``select_retime_min`` and ``select_retime_max`` on the
       ``inmux`` bench at every corner, and on the drawn block in its own
       configuration
   * - The first word after a reset holds about 49% of its value, and a
       mode change off a word boundary spoils two words.
     - minor
     - Reset, a mode change and a fixed-channel change count as a switch,
       aligned to a word boundary, one word dropped.
     - ``sequencer_bench`` (reset at start and mid-word, mode and
       fixed-channel changes, M = 1, 3 and 8), ``sequencer_reset`` and the
       planted sequencer fault
   * - The per-channel rate was given as 39.06 kS/s / (4 (1 + M)), which is
       the visit rate.
     - minor
     - A channel gives M words a visit, 8.68 kS/s at M = 8.
     - the datasheet's four-channel section
   * - The T-switch rested on a leakage estimate about 3000 times too high
       (2 nA at fast and 85 C against about 1 pA per um at Vgs = 0 from the
       gm/ID table).
     - minor
     - One NMOS series switch. The leakage row stays.
     - project row ``idle_leakage`` at every corner

Fourth review round
-------------------

The third landing was run again in a clean clone on the slowest 8-core machine
of this kind seen so far, its start-up waveforms and model logs were read, and
the model was run over more tone phases. The plan's budget, start-up,
output-range and route bullets changed, and one reviewer looked for faults
against the budgets in them. Findings 27 to 30 bear on the landed design and
are fixed. Finding 31 waits for the drawn top. Findings 32 to 36 come from the
plan review.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27. CI took 1962 s and 226 CPU-minutes on the slowest machine, 3.46
       times the run where it was made. ``power_up`` at slow (1211 s) and
       ``modulator_dc`` at slow (963 s) passed half of signoff's 30-minute
       time-out.
     - serious
     - The budget is judged at 3.5 times a run here. ``power_up`` is two
       short chains of runs (below), ``modulator_dc`` runs in three parts,
       the model bench runs its search without the settling runs and its
       transistor levels beside its other block runs, ``pd_bias`` counts 25
       cycles a level, and the project rows start the longest bench first.
       CI prints each bench's longest run.
     - CI's wall, CPU and longest-run lines; cycle table and run times in the
       read-me; CI-time note in the design notes
   * - 28. The start-up figure was a draw of the ramp's numerical detail:
       53.2 us at slow after nine stray packets, 26.6 us under KLU with none,
       about 31 us at tt and fast.
     - serious
     - ``power_up`` composes a bound from a ramp run, a run from the floor
       with the summing node at vref (the most that strays can leave), and a
       proof run from 30 mV under vth. The lift between the floor run's end
       and the proof's start is the distance over the lowest of the three
       lift rates, which must agree within 25%.
     - ``start_up`` at every corner; ``make power-up-check`` (one full record
       at slow, the bound under KLU at three corners); start-up note in the
       design notes
   * - 29. At three sigma of the comparator's trip point the decisions reach
       about 0.39 V at fast, under the 0.42 V at which ``ota_loop`` held the
       output.
     - serious
     - ``ota_loop`` holds the output at vth - 0.337 V and vth + 0.464 V,
       the loop's range widened by the widest mean less and plus three sigma
       of the three corners (30 samples each, ``make offsets``).
     - ``ota_dc_gain``, ``phase_margin`` and ``phase_margin_sampling`` at
       every corner; offset-runs note
   * - 30. The SNDR row covered the model's own code plus and minus half a
       step at three phases (5.30 to 5.40 uA at tt), while the trimmed rows
       allow 5.22 to 5.38 uA, and three phases read high.
     - serious
     - The model bench screens 129 full scales from 5.22 to 5.38 uA at 64
       phases with a NumPy copy of the model's update, and runs the eight
       lowest points in Icarus, whose decisions must equal the screen's.
     - ``sndr`` at every corner; ``make sndr-grid`` (twice the full scales
       and phases); tests of the screen against Icarus
   * - 31. The route estimates hold no coupling to the summing node or the
       integrator output.
     - serious
     - ``tools/route_loads.py`` writes ``benches/routes.inc`` from the drawn
       top extracted flat less each leaf extracted alone, to ground and as
       coupling to the summing node and the output. No phase line couples
       0.05 fF or more to either. The couplings kept are ``vth`` to the output
       (2.37 fF) and to the summing node (1.20 fF), and the summing node to
       the output across the routes (0.62 fF).
     - every bench that places the route groups; tests of the route reading
   * - 32. At 1.5 times the cost a cycle the whole-circuit cycles alone pass
       240 CPU-minutes on the slowest machine.
     - serious
     - An extracted cycle is measured before the leaves go into the corner
       benches. It costs 1.11 to 1.23 times a cycle on schematic leaves, and
       CI is already over its wall-time budget, so the corner benches keep
       the leaves' schematics with the drawn routes. Each leaf's row runs
       extracted in its own configuration and the flat top's row in CI.
     - ``make cycle-cost``; ``make extracted`` (every row on every leaf
       extracted, in the note on the extracted rows)
   * - 33. One record of ramp, lift from the floor and proof is about 400
       cycles, over 15 minutes there.
     - serious
     - Three short runs in two chains side by side: ramp then floor (171
       cycles) beside the proof (133 cycles).
     - ``start_up``; ``power_up``'s longest run in CI's run-time lines
   * - 34. A proof of one packet period passes a loop that fires once and
       stops.
     - serious
     - The proof needs the second packet, every decision between the two
       inside the window.
     - ``start_up``; tests of the proof reading
   * - 35. Five single-level runs a corner at three corners would pass the
       pool cap of eight ngspice.
     - serious
     - ``modulator_dc`` runs three parts a corner (244, 244 and 122 cycles),
       ``power_up`` two chains, the model bench at most two ngspice.
     - run times in the read-me
   * - 36. One ratio stood for wall time, CPU time and the longest bench,
       which scaled 3.46, 3.60 and up to 3.81 times.
     - minor
     - Each is judged against its own budget at 3.5 times a run here.
     - CI's wall, CPU and longest-run lines
