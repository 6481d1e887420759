cahlux datasheet
================

cahlux converts a photodiode current of 0 to 5 uA into a 1-bit stream whose
ones-density tracks the current. It is the optical-sensor input of a SKY130
microcontroller, for reflective encoders and proximity sensing. The modulator
is a first-order, 1-bit, charge-balancing sigma-delta loop clocked at 5 MHz,
and a sinc-squared decimator turns its stream into 15-bit words at
39.06 kS/s (OSR 128, 19.53 kHz band).

The photodiode sits on the virtual ground of a switched-capacitor integrator,
a PMOS-input folded-cascode OTA with a 4 pF MIM integrating capacitor. After
every one, a DAC capacitor charged to the 1.0 V reference removes a packet of
charge from the summing node, so the ones-density is the photocurrent divided
by the packet rate. A StrongARM comparator and an SR latch make the decision,
a two-phase non-overlapping clock generator times the switches, and a
wide-swing cascode bias network mirrors the 10 uA master current. A 4-bit trim
sets the packet of each part into the window where the -3 dBFS tone reaches
its SNDR.

Block diagram
-------------

::

                 vref    ibias (10 uA)
                  |         |
                  |     +---+---+  vbp vbpc vbnc
                  |     | bias  |-----------------------+
                  |     +---+---+                       |
                  |         | vth                       |
   pd o-----------+---------|-----+ integrator (drawn)  |
                            |     |  Cdac, Cped, Cint,  |
                            |     |  OTA, DAC switches  |--- out
                            |     +---------^-----------+     |
                            |               | ah al tq        v
                            |          +----+-----+     +------------+   +---------+
                            +--------->| dacdrive |<-d--| comparator |-->| srlatch |--o bs
                                       +----^-----+     +-----^------+   +---------+
   clk o--->+----------+  p1 p2 p1e p2e     |                 | p1          |
            | clockgen |--------------------+-----------------+              |
            +----------+                                        decimator <--+--o word, valid
   trim[3:0] o---> dacdrive (retimed in phase 1)

The four-channel part places the input multiplexer in front of the summing
node, and the readout block steps its channel:

::

             +------------------------------------------------ cahlux4 --+
    pd0 o----+---+                                                           |
    pd1 o----+---+   +------------------+  sum   +----------+                |
    pd2 o----+---+-->| inmux            |------->| cahlux   |----------------+--o bs ----+
    pd3 o----+---+   | switches, clamps |  (pd)  |          |                |           |
             |       +--------^---------+        +----^-----+                |           v
             +----------------|-----------------------|----------------------+   readout: decimator
                              | ch retimed    clk o---+                              and sequencer
                   ch1 ch0 o--+<-------------------- ch ---------------------------------+--o word, valid, tag

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``avdd``
     - supply
     - analog supply, 1.62 to 1.98 V
   * - ``dvdd``
     - supply
     - clock generator, latch, DAC driver and trim inputs
   * - ``vss``
     - supply
     - ground and substrate
   * - ``clk``
     - input
     - 5 MHz clock
   * - ``vref``
     - input
     - 1.0 V reference that charges the packet
   * - ``ibias``
     - input
     - 10 uA master current into the bias block
   * - ``pd``
     - analog
     - summing node, photodiode cathode (anode on the substrate)
   * - ``bs``
     - output
     - bitstream, one decision a clock period
   * - ``trim[3:0]``
     - input
     - static full-scale trim on ``dvdd``, 0000 for the untrimmed packet

The decimator (``rtl/decimator.sv``) is a separate synthesised block on the
microcontroller's digital supply.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - the modulator's 5 MHz clock
   * - ``reset``
     - input
     - synchronous reset, active high
   * - ``bitstream``
     - input
     - ``bs`` of the modulator
   * - ``word[14:0]``
     - output
     - sinc-squared sum of the last 255 bits, 0 to 16384
   * - ``valid``
     - output
     - high for one clock every 128 clocks, when ``word`` is new

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - supply ``avdd`` and ``dvdd``
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - temperature
     - -40 C
     - 27 C
     - 85 C
   * - reference ``vref``
     -
     - 1.0 V
     -
   * - master current ``ibias``
     -
     - 10 uA
     -
   * - clock
     -
     - 5 MHz
     -
   * - photocurrent
     - 0
     -
     - 5 uA
   * - photodiode junction capacitance
     -
     - 2 pF
     -

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and
fast (ff, 1.98 V, 85 C, low R and C). Every figure comes from
``signoff run signoff/cahlux.toml`` as ``.ci/run`` ran it in a clean clone of
commit 6595947, from the bench named in each row. The whole-circuit benches
run the four-channel part on channel 0, so every figure is measured through
the multiplexer, and the loop-gain bench carries its load. The source
column says whether a figure comes from the real-number model, from
transistors with the integrator core extracted from its layout (capacitance
only) and the other blocks as schematics ("extracted core"), or from the
schematic alone. The trimmed figures are at the code that the ``trim`` bench
finds, 1000 at tt, 1110 at slow and 0000 at fast. The model's figures are at
the code that it finds on its own predicted full scales, 1000, 1110 and 0000.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
     - tt
     - slow
     - fast
     - Unit
     - Bench
     - Source
   * - Packet-rate full scale
     - code 0000
     - 6.09
     - 6.92
     - 5.32
     - uA
     - modulator_dc
     - extracted core
   * - Input range
     - code 0000, at least 5.1 uA
     - 6.03
     - 6.85
     - 5.27
     - uA
     - modulator_dc
     - extracted core
   * - DC linearity, five levels
     - code 0000, at most 1%
     - 0.001
     - 0.014
     - 0.005
     - % of 5 uA
     - modulator_dc
     - extracted core
   * - Trim code found
     -
     - 1000
     - 1110
     - 0000
     -
     - trim
     - extracted core
   * - Trimmed full scale
     - 5.22 to 5.38 uA
     - 5.26
     - 5.24
     - 5.32
     - uA
     - trim
     - extracted core
   * - Trimmed input range
     - at least 5.1 uA
     - 5.19
     - 5.18
     - 5.27
     - uA
     - trim
     - extracted core
   * - SNDR, -3 dBFS tone at 991.8 Hz
     - OSR 128, lowest over 5.22 to 5.38 uA, at least 58 dB
     - 59.5
     - 59.7
     - 59.5
     - dB
     - model
     - model
   * - Model's trim code
     - from its predicted full scales
     - 1000
     - 1110
     - 0000
     -
     - model
     - model, dac_settle
   * - Model's predicted full scale
     - at its code
     - 5.261
     - 5.259
     - 5.291
     - uA
     - model
     - dac_settle, extracted core
   * - Transistors' full scale at that code
     - fitted to five levels
     - 5.257
     - 5.246
     - 5.319
     - uA
     - model
     - extracted core
   * - Model against transistors
     - five DC levels, the model's code, at most 0.5%
     - 0.08
     - 0.25
     - 0.44
     - % of 5 uA
     - model
     - model and extracted core
   * - Ones-density with the light off, 30 samples
     - mean less three sigma, at least 0.25%
     - 0.54
     -
     -
     - %
     - sum_offset
     - extracted core
   * - Ones-density with the light off
     - at least 0.25%
     - 1.07
     - 1.00
     - 0.97
     - %
     - pd_bias
     - extracted core
   * - Photodiode node from its bias
     - 0 and 5 uA, at most 20 mV
     - 7.86
     - 6.76
     - 8.79
     - mV
     - pd_bias
     - extracted core
   * - Analog supply current
     - at most 1.0 mA at tt
     - 0.220
     - 0.212
     - 0.225
     - mA
     - pd_bias
     - extracted core
   * - Start-up after the supply ramp
     - bound over the ramp's states, at most 100 us
     - 46.6
     - 51.6
     - 47.1
     - us
     - power_up
     - extracted core
   * - OTA DC gain in the loop
     - output range widened by the comparator's offset, at least 60 dB
     - 69.5
     - 72.9
     - 63.0
     - dB
     - ota_loop
     - extracted core
   * - Phase margin, integrating phase
     - at least 60 deg
     - 75.7
     - 75.2
     - 74.1
     - deg
     - ota_loop
     - extracted core
   * - Phase margin, sampling phase
     - at least 45 deg
     - 58.2
     - 54.3
     - 59.6
     - deg
     - ota_loop
     - extracted core
   * - Packet settling to 0.1%
     - at most 80 ns
     - 36.1
     - 37.6
     - 34.9
     - ns
     - dac_settle
     - extracted core
   * - Comparator, 1 mV resolved
     - at most 10 ns
     - 0.77
     - 2.36
     - 0.45
     - ns
     - comparator
     - schematic
   * - Input noise, 10 Hz to 19.53 kHz
     - estimate
     - 0.088
     - 0.082
     - 0.092
     - nA rms
     - noise
     - extracted core

The noise figure is an estimate from ``.noise`` in the integrating phase plus
the sampled kT/C of Cdac, because ngspice has no periodic noise analysis.

The dark ones-density over 30 fixed-seed mismatch samples at tt comes from the
``sum_offset`` bench, which reads the dark charge a cycle and one packet step
with the decision held low. The summing-node offset (the OTA's input offset
and the plate-B switches' injection mismatch) adds 6.3 nA a millivolt, with a
sigma of 1.4 mV across the samples. The comparator's trip point over 30
mismatch samples of its slow ramp at tt has a mean of -3.6 mV and a sigma of
10.7 mV, and at slow and fast -3.8 and -3.4 mV with 10.9 and 10.6 mV
(``make offsets``, run outside CI, with the comparator as a schematic).
A trip offset moves only the level about which the integrator output
regulates, not the ones-density. ``ota_loop`` therefore holds the output at
vth - 0.337 V and vth + 0.464 V, the loop's range widened by the widest mean
less and plus three sigma of the three corners, and the gain and both phase
margins above are the worst over that range. The offset-runs note in ``doc/``
gives every sample at tt.

Ones-density
------------

The ones-density is ``(I + Iped) / FS``, where ``I`` is the photocurrent,
``Iped`` the pedestal (about 0.06 uA) and ``FS`` the packet-rate full scale.
Without trim, FS is 1.2 pF x 1.0 V x 5 MHz, 6.0 uA in design and 6.09 uA at tt
on the extracted core. The MIM spread moves it to about 6.9 uA at slow and
5.3 uA at fast. The pedestal keeps the loop regulating with the light off, so
the dark ones-density stays near 1%.

.. image:: transfer.png

The plot shows ``modulator_dc`` at code 0000 at the three corners, with each
density counted over 120 cycles and corrected by the residual integrator
charge, and the deviation of each level from the corner's best-fit line.

Full-scale trim
---------------

A first-order loop turns tonal where the crest of the tone dwells near a
simple fraction of the ones-density. The model's sweep of SNDR against full
scale (``make sweep``, typical parameters, three tone phases at each point)
finds the deep dips at 6.37 to 6.50 uA, 6.75 uA and 6.92 uA, where untrimmed
parts of the high-cap corner fall. From 5.20 uA, the lowest full scale that
keeps the input range, to 5.40 uA every phase stays at 60 dB or more, so the
target is 5.30 uA.

.. image:: sndr_full_scale.png

The trim weight is ``trim`` xor 1110, so 0000 gives the untrimmed packet and
the codes span 0.76 to 1.02 of it in steps of 1.72%. We trim each part from
its bitstream:

- Hold 0.5 uA, wait 10 clocks and count the ones of the next 384 clocks, then
  do the same at 4.5 uA. The full scale is 4 uA x 384 over the difference of
  the two counts.
- Measure code 0001, the highest weight. The capacitor weights give a step of
  FS(0001) x 20.6 / 1220.6, and the predicted weight is
  ``round(15 - (FS(0001) - 5.30) / step)``. Measure that code.
- If its full scale misses 5.30 uA by more than half the step between the two
  measured codes, measure its neighbour towards 5.30 uA.
- Keep the code whose full scale is nearest 5.30 uA.

A first-order loop's count over N clocks is within one of N times its
density, so with 384 clocks the full scale is within 0.69% of itself at
5.30 uA, inside half the smallest step (0.85%, at fast). The decimator can
serve in place of the count: drop the first three words after each step of
the current and divide the sum of the next three by 49152. The search starts
from the top, because at fast the lowest weights cannot reach 4.5 uA.

Run on transistors at tt, slow and fast with these counts (``make
trim-count``, the trim-count note in ``doc/``), the search keeps 1000, 1110
and 0000, the codes that the ``trim`` bench finds from the residual charge.
The margins are thin (the target lies 0.008 to 0.027 uA from the midpoint of
the two nearest codes), so a count error can leave a part on the neighbour of
its best code. At the three corners both contending codes lie inside 5.22 to
5.38 uA.
The ``trim`` bench runs the same search on the whole circuit with 40 counted
cycles a level read by residual charge, which a tester cannot see, and the
``model`` bench runs it on the full scales that it predicts from
``dac_settle``.

Spectrum
--------

.. image:: spectrum.png

The plot is the model at tt at its code, 1000, its predicted full scale of
5.261 uA and the first tone phase (61.3 dB), drawn by
``tools/plot_spectrum.py`` from a run of the ``model`` bench alone at tt
(``signoff sim signoff/cahlux.toml model --corner tt``) on the tree of commit
a5c81ae.

The real-number model (``model/cahlux.sv``) runs in Icarus with the block
parameters of its corner: the leak from the OTA gain in the loop, the
settling error at the end of phase 2, the comparator offset from a slow ramp,
and the packet, pedestal and capacitor ratio from ``dac_settle``, at the code
that its own search finds on those predicted full scales. It
runs 2^17 decisions of a -3 dBFS (of 5 uA) tone at 991.8 Hz, the coherent
neighbour of 1 kHz, after 4096 decisions of settling, and the SNDR is taken
at OSR 128 with a Hann window. The ``sndr`` row holds over the whole window
that the trimmed-full-scale rows allow, 5.22 to 5.38 uA. A NumPy copy of the
model's update screens 129 full scales at 64 tone phases, and Icarus runs the
eight lowest points, whose bitstreams must equal the screen's. The row is the
lowest of those Icarus runs.

Decimator
---------

The decimator integrates the bitstream twice at 5 MHz, and two combs at the
word rate take the differences. ``word`` is the triangular-weighted sum
(weights 1, 2, ..., 128, ..., 2, 1) of the 255 bits up to two clocks before
``valid`` rises, so the group delay is 129 clocks (25.8 us). A stream of all
ones gives 16384, and the ones-density is ``word / 16384``. The response
falls by 7.8 dB at the band edge of 19.53 kHz and has nulls at multiples of
39.06 kHz. After ``reset`` the first word is valid 128 clocks later, and the
first two words carry the part of the history before the reset as zeros.

``decimator_sim`` runs the decimator behind the model in Icarus and checks
every word against a direct convolution, and its reset test counts unknown
outputs after reset. ``decimator_flow`` takes it through the stock
OpenROAD flow for sky130hd (``flow/run.sh``), with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries and a 5% derate
on cells and nets.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Unit
   * - Worst setup slack
     - 8.31
     - 9.35
     - ns
   * - Worst hold slack
     - 0.49
     - 0.11
     - ns

The flow takes the decimator together with the channel sequencer, as the
readout block of the four-channel part, and the slacks above are the
readout's (the setup path is the sequencer's ``ch`` output). The router left
no DRC violation, and the timing sessions applied a derate of 5% early and
late on cells and nets. ``decimator_sim`` checked 408 words with no failure and
no unknown output after reset.

Four-channel front end
----------------------

``cahlux4`` holds ``cahlux`` unchanged and the input multiplexer ``inmux`` in
front of its summing node. Each of the four photodiodes has a 6 um NMOS series
switch to the summing node and a 6 um NMOS clamp to ground. The selected
photodiode sits on the virtual ground and the idle ones on their clamps, so
none charges up, and a switch moves only the summing-node offset times the
photodiode capacitance. With ``ch`` at 00 the part is the single-channel
modulator on ``pd0``, and every electrical characteristic above is measured
that way, through the multiplexer.

``ch`` is retimed by one latch a bit, open while ``clk`` delayed by 10 to
40 ns is high, so the switches move inside phase 1 after plate B has left the
summing node. ``ch`` must settle within 10 ns of the rising edge of ``clk``
and hold for the rest of the cycle, which the sequencer's timing gives. The
switches break before they make: the old series switch opens before its clamp
closes, and the new clamp opens before its series switch closes.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``avdd``, ``dvdd``, ``vss``, ``clk``, ``vref``, ``ibias``, ``bs``, ``trim[3:0]``
     -
     - as the single-channel part
   * - ``pd0`` to ``pd3``
     - analog
     - photodiode cathodes (anodes on the substrate)
   * - ``ch[1:0]``
     - input
     - channel number on ``dvdd``

The sequencer (``rtl/sequencer.sv``) sits beside the decimator in
``rtl/readout.sv``, which the flow takes as one block. It moves ``ch`` on the
edge of the last decision of a word, every 1 + M words. The decision after
that edge holds the switch and belongs to no word, the next word mixes two
channels and is dropped, and the M words after it are kept and tagged. Reset,
a change of ``fixed`` and a change of ``fixed_channel`` count as a switch.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``, ``reset``, ``bitstream``
     - input
     - as the decimator
   * - ``fixed``
     - input
     - high to hold ``fixed_channel`` in place of the scan
   * - ``fixed_channel[1:0]``
     - input
     - the channel held
   * - ``visit_words[3:0]``
     - input
     - M, words kept a visit, 1 to 8
   * - ``ch[1:0]``
     - output
     - to ``cahlux4``, settled within 10 ns of the edge
   * - ``word[14:0]``, ``valid``
     - output
     - kept word and its one-clock strobe
   * - ``tag[1:0]``
     - output
     - channel of the kept word

Each channel gives M words a visit, so a channel's word rate is
M x 39.06 / (4 (1 + M)) kS/s: 4.88 kS/s at M = 1 and 8.68 kS/s at M = 8.

The rows below come from the same clean-clone run of commit 6595947. The
switch error is read on the model, with each corner's block parameters and the
switch charge that the ``inmux`` bench measures, and the switch sequence is run
on transistors at typical and compared with the model word by word.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Condition
     - tt
     - slow
     - fast
     - Unit
     - Bench
     - Source
   * - Crosstalk of the idle channels
     - channel 0 at 2.5 uA, idle at 5 uA, at most 0.01% FS
     - 0.0001
     - 0.0002
     - 0.0006
     - % FS
     - modulator_dc
     - extracted core
   * - Idle photodiode on its clamp
     - 5 uA, at most 20 mV
     - 0.63
     - 0.62
     - 0.72
     - mV
     - modulator_dc
     - extracted core
   * - Switch error, first kept word
     - 5 to 0.5 uA, at most 0.1% FS
     - 0.0096
     - 0.0024
     - 0.0089
     - % FS
     - model
     - model
   * - Switch sequence, model against transistors
     - M = 1, at most 0.5% FS
     - 0.09
     -
     -
     - % FS
     - model
     - model and extracted core
   * - On-resistance of a series switch
     - 5 uA, at most 200 ohm
     - 128.2
     - 126.3
     - 125.8
     - ohm
     - inmux
     - drawn multiplexer, extracted
   * - Idle switches' leakage into the summing node
     - summing node 10 mV off, at most 1 nA
     - 0.0002
     - 0.0001
     - 0.0059
     - nA
     - inmux
     - schematic
   * - Load on the summing node
     - at most 50 fF
     - 23.8
     - 25.2
     - 22.1
     - fF
     - inmux
     - schematic
   * - Switch edge after the rising clock edge
     - 10 to 40 ns
     - 13.4 to 14.4
     - 16.2 to 17.8
     - 11.7 to 12.4
     - ns
     - inmux
     - schematic
   * - Break before make
     - at least 0.2 ns
     - 0.64
     - 1.19
     - 0.44
     - ns
     - inmux
     - schematic
   * - Switch charge into the summing node
     - one select change
     - -0.44
     - -1.29
     - -0.15
     - fC
     - inmux
     - schematic

Outside CI, ``make sequence`` ran the sequence at slow and fast and at M = 8
(switch-sequence note), once, on the tree of commit 8af73f4, with the
integrator core extracted and the other blocks as schematics. On transistors
the first kept word after the switch
sat within 0.018% FS of the channel's settled words at every corner. The model
matched the transistors' words within 0.28% FS at tt and slow, and within
0.53% FS at fast, where its full scale reads low.

.. image:: sequence.png

The readout (decimator and sequencer) goes through the flow as one block of
123 flip-flops (synthesis in the clean-clone run of commit dddedfa) in a core
of 105 by 105 um. Its worst setup slack is 8.31 ns at
slow and 9.35 ns at fast, on the path to ``ch``, which must settle within
10 ns of the edge. Its worst hold slack is 0.49 ns at slow and 0.11 ns at fast.
``sequencer_sim`` runs the readout behind the four-channel model in Icarus and
checks 344 kept words against a direct convolution, with their tags and the
dropped words, through resets, mode and channel changes and M of 1, 3 and 8.
It found no failure and no unknown output after reset.

The drawn ``cahlux4`` keeps the 249 by 324 um of ``cahlux``: the multiplexer
(115.5 by 20.4 um, turned a quarter) sits inside the modulator's outline
beside the summing-node trunk. Extracted flat, it matches its schematic and
gives a conversion gain of 6.094 uA on channel 0 at tt (``signoff run
signoff/cahlux4.toml`` in the clean-clone run of 6595947).

.. image:: cahlux4_layout.png

Layout
------

.. image:: cahlux_layout.png

Every block is drawn, and the top is 249 by 324 um. The floorplan, north up:

::

                   +------------------------------+
   supply trunks   |  vss avdd dvdd buses (met4)  |   supply trunks
   (met3, west) -->+----------+   +-------+       |<-- (met3, east)
                   |   bias   |   |  OTA  |  srlatch
                   |  (vth    |   |       |  comparator
                   |   MIMs)  |   +-------+       |
                   |          |   | Cint, |       |
                   |          |   | Cdac  |       |
                   |          |   | array |       |
                   |          |   +-------+       |
                   |          |   |  DAC switches |
                   |          |   +-------+------ | <-- channel B
                   |       dacdrive (flipped)     |
                   |                              | <-- channel A
                   |       clockgen (flipped)     |
                   +------------------------------+

The integrator core (OTA, Cint, Cdac with its trim squares, Cped and every DAC
switch) is 104 by 257 um. The OTA input pair is interdigitated ABBAABBA with
end dummies in its own n-well tied to the tail. Cint and the Cdac units share
a 7 by 7 common-centroid array of 9.85 um units ringed by dummies. The bias
block's master and copies, and its PMOS units, each sit in one
common-centroid row with dummies. The comparator's pair is common-centroid
with dummies and its halves are mirror images, as are the latch's halves and
the clock generator's phase paths. The phase lines run south and east of the
core, and none crosses the summing node or the output. Each block passes Magic
DRC, the kit's KLayout deck and netgen LVS in its own configuration, and the
top passes them extracted flat against the top's schematic, where a via left
out of the threshold route (a planted fault) fails its LVS. The rows of the
table above use the leaves' schematics with the drawn routes, and every row
with every leaf extracted is in the note on the extracted rows.
