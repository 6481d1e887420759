Switch sequence runs
====================

CI runs one switch sequence at M = 1 and typical in the ``model`` bench. We
ran the same sequence at slow and fast, and at M = 8 at the three corners,
with ``make sequence`` (``sweeps/sequence.toml``) on the tree of commit
8af73f4, once, outside CI. The cells and benches are those of the later
commits up to the one that adds this note.

Each visit is its own whole-circuit run on transistors (the integrator core
extracted, the other blocks as schematics), from the previous channel, with the four photodiodes at 5.0, 0.5, 3.5 and 1.5 uA (channels 0 to
3). ``ch`` switches 2 ns after the edge of the old word's last decision, the
decision after that edge belongs to no word, and the kept words' decisions
follow. The same visits run on the four-channel model in Icarus, with the
corner's block parameters, the trim code that the model's search picks and the
switch charge of the ``inmux`` bench. A kept word is compared as current in %
of 5 uA, like the DC agreement row. The switch error is the first kept word of
channel 1 (after channel 0 at 5 uA) against the mean of its later words: on
the model eight words from the third on, and at M = 8 also on the transistors,
six words from the third on.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - Switch charge
     - Largest word difference
     - Switch error, model
     - Switch error, transistors
   * - M = 1, slow
     - 1110
     - -1.29 fC
     - 0.186% FS (channel 0)
     - 0.0024% FS
     -
   * - M = 1, fast
     - 0000
     - -0.15 fC
     - 0.530% FS (channel 0)
     - 0.0089% FS
     -
   * - M = 8, tt
     - 1000
     - -0.44 fC
     - 0.116% FS (channel 0)
     - 0.0096% FS
     - 0.0182% FS
   * - M = 8, slow
     - 1110
     - -1.29 fC
     - 0.276% FS (channel 0)
     - 0.0024% FS
     - 0.0000% FS
   * - M = 8, fast
     - 0000
     - -0.15 fC
     - 0.530% FS (channel 0)
     - 0.0089% FS
     - 0.0075% FS

Every switch error is under the 0.1% FS of the ``switch_error`` row, on the
model and on the transistors. The words of one channel spread by up to 8 codes
(0.05% FS) on transistors and 5 codes on the model, which is the loop's own
quantisation of a word. No word of any visit shows the switch.

At fast the model's words sit above the transistors' by 0.47 to 0.53% FS on
channel 0 (5 uA) and 0.21 to 0.43% FS on channel 2 (3.5 uA), over the 0.5% FS
that the ``sequence_agreement`` row allows at typical. The difference grows
with the current, so it is the model's full scale rather than the switch: the
model takes it from ``dac_settle``'s reading of the integrating capacitance
two cycles after a light step, which reads low at fast (the drawn-routes note
in the design notes), and the DC ``model_agreement`` row at fast read 0.44%
FS for the same reason in the clean-clone run of commit 6595947. The row is held at typical only, as CI runs it, and
this miss at fast stands in the pending list.

A visit of 260 cycles took 204 to 1110 s and one of 1156 cycles 773 to 1763 s,
with the five runs side by side on the six ngspice slots.
