# cahlux

cahlux is photocurrent-to-bitstream IP for the optical-sensor input of a SKY130
microcontroller, for reflective encoders and proximity sensing. It is a
first-order, 1-bit, charge-balancing sigma-delta modulator clocked at 5 MHz.
Its ones-density tracks a photodiode current of 0 to 5 uA, and a sinc-squared
decimator turns the stream into 15-bit words at 39.06 kS/s (OSR 128, 19.53 kHz
band). The four-channel part, `cahlux4`, puts an input multiplexer in front
of the summing node, and a sequencer beside the decimator steps it through
four photodiodes. The datasheet, `doc/datasheet.rst`, gives the pins,
operating conditions, electrical characteristics at each corner, the trim
procedure and the main curves.

The photodiode sits on the virtual ground of a switched-capacitor integrator
built around a PMOS-input folded-cascode OTA with a 4 pF MIM integrating
capacitor. In every cycle after a one, a 1.2 pF DAC capacitor charged to the
1.0 V reference removes a packet of charge from the summing node. The loop
forces the average packet rate to equal the photocurrent, so the ones-density
is the current divided by the packet rate (6.0 uA at typical). A StrongARM
comparator decides on the rising edge of phase 1, and an SR latch holds the
decision through the next phase 2. A small pedestal capacitor, switched the
opposite way every cycle, keeps the loop regulating with the light off.

```
                 vref           ibias (10 uA)
                  |                  |
                  |              +---+----+  vbp vbpc vbn vbnc
                  |              |  bias  |-------------------------+
                  |              +---+----+                         |
                  |                  | vth                          |
 pd o-------------+------+           |                              |
 (photodiode)            |  +--------|---- integrator ---------+    |
                         |  | dac    |      Cint 4 pF           |    |
                         +--+ Cdac,  |  +------||------+        |    |
                            | Cped   |  |              |        |    |
                            |   sum -+--+--|-\         |        |    |
                            |              |  >--------+--------+----+-- out
                            |       vss ---|+/  ota                |
                            +--------^-----------------------------+
                                     | ah ahb al alb                  +------------+   sb/rb  +---------+
                                +----+-----+                  out --->| comparator |--------->| srlatch |--o bs
                                | dacdrive |<---- d ---------- vth -->| StrongARM  |          +----+----+
                                +----^-----+                          +-----^------+               |
   clk o----->+----------+  p1 p2    |                                      | p1                   | d
              | clockgen |-----------+--------------------------------------+                      |
              +----------+  p1e p2e p1b p2b to the dac                                              |
                                ^------------------------------------------------------------------+
```

## Ports

| port | direction | function |
|---|---|---|
| `avdd` | supply | analog supply, 1.62 to 1.98 V |
| `dvdd` | supply | clock generator, latch, DAC driver and trim selection |
| `vss` | supply | ground and substrate |
| `clk` | input | 5 MHz clock |
| `vref` | input | 1.0 V reference that charges the DAC packet |
| `ibias` | input | 10 uA master current into the bias block |
| `pd` | analog | summing node, photodiode cathode (anode on the substrate) |
| `bs` | output | bitstream, one decision a clock period |
| `trim[3:0]` | input | static full-scale trim on `dvdd`, 0000 for the untrimmed packet |

The SPICE subcircuits name the trim inputs `trim3` to `trim0`. Inside the
core the retimed bits are `tq3` to `tq0`.

The decimator, `rtl/decimator.sv`, has `clk`, a synchronous active-high
`reset`, the 1-bit `bitstream` input, the 15-bit `word` and a one-clock
`valid` strobe every 128 clocks. A stream of all ones reads 16384.

## Full-scale trim

A first-order loop turns tonal where the crest of the tone dwells near a
simple fraction of the ones-density, so a fixed packet would miss the SNDR row
for about 5% of the parts between the capacitor corners. The DAC therefore
has a 4-bit trim of its packet. Three 9.85 um units and one 12.33 um square
form a base of 0.76 of the untrimmed packet, and four binary squares (3.06,
4.39, 6.27 and 8.93 um) add steps of 1.72%. The weight is `trim` xor 1110, so
0000 gives the untrimmed 1.20 pF and the codes span 0.76 to 1.02 of it. A bit
switched in follows plate A through a static gate with a low-threshold PMOS,
and a bit switched out has its plate grounded. `dacdrive` passes each trim
input through a latch that is transparent in phase 1 only, while plate B is
grounded.

The target full scale is 5.30 uA (window 5.22 to 5.38 uA). It comes from the
model's sweep of SNDR against full scale at the typical block parameters
(`make sweep`, plotted in `doc/sndr_full_scale.png`), in which every tone phase
stays at 60 dB or more from 5.20 uA, the lowest full scale that keeps the input
range, to 5.40 uA. The deep dips of the sweep lie at 6.37 to 6.50 uA and above,
where untrimmed parts of the high-cap corner fall. The `trim`
bench finds the code from short whole-circuit runs at 0.5 and 4.5 uA, each
with 40 counted cycles a level read by residual charge: the highest code
(0001), then the code that the capacitor weights predict from it, and that
code's neighbour when the prediction misses by more than half a step. The
search starts from the top because at fast the lowest weights cannot reach
4.5 uA. The code closest to the target keeps the figures of its run. The
rows stated before any trim (linearity, conversion gain, input range) are
measured at 0000.

A tester sees only the bitstream, so the datasheet's trim procedure counts
ones over 384 clocks a level, which keeps the full scale within half a trim
step. `make trim-count` runs that search on the whole circuit at tt, slow and
fast and reads the same records both ways. It picked 1000, 1110 and 0000 by
either reading (trim-count note in `doc/`, runs made before the KLU solver).

## Results

Every figure below comes from `signoff run signoff/cahlux.toml` as `.ci/run`
ran it in a clean clone of commit 6595947 with an empty HOME, at the three
corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high
R and C) and fast (ff, 1.98 V, 85 C, low R and C). The integrator core is
simulated as extracted from its drawn layout (capacitance only), and the other
blocks as schematics (see "What runs on what"). The loads of the routes
between the blocks come from the drawn top's extraction and are placed by the
benches from `benches/routes.inc`. The whole-circuit benches run the
four-channel part on channel 0, so every row is measured through the
multiplexer. The worst corner is given, with the typical value beside it.

| row | limit | worst | at | typical |
|---|---|---|---|---|
| OTA DC gain over the used output range, widened by the comparator's offset | at least 60 dB | 63.0 dB | fast | 69.5 dB |
| phase margin, integrating phase | at least 60 deg | 74.1 deg | fast | 75.7 deg |
| phase margin, sampling phase | at least 45 deg | 54.3 deg | slow | 58.2 deg |
| packet settling to 0.1% | at most 80 ns | 37.6 ns | slow | 36.1 ns |
| comparator, 1 mV resolved (schematic) | at most 10 ns | 2.36 ns | slow | 0.77 ns |
| DC linearity, five levels, code 0000 | at most 1% FS | 0.014% FS | slow | 0.001% FS |
| full scale at typical, code 0000 | 5.82 to 6.18 uA | | | 6.09 uA |
| input range, code 0000 | at least 5.1 uA | 5.27 uA | fast | 6.03 uA |
| trimmed full scale, lowest (project row) | 5.22 to 5.38 uA | 5.24 uA | slow | 5.26 uA |
| trimmed full scale, highest (project row) | 5.22 to 5.38 uA | 5.32 uA | fast | 5.26 uA |
| trimmed input range (project row) | at least 5.1 uA | 5.18 uA | slow | 5.19 uA |
| photodiode node, five mismatch samples | at most 20 mV | 9.94 mV | tt sample 3 | |
| photodiode node, every corner (project row) | at most 20 mV | 8.79 mV | fast | 7.86 mV |
| ones-density in the dark, five samples (project row) | at least 0.25% | 0.81% | tt sample 3 | |
| ones-density in the dark, every corner (project row) | at least 0.25% | 0.97% | fast | 1.07% |
| ones-density in the dark, mean less 3 sigma of 30 samples (project row) | at least 0.25% | 0.54% | tt | |
| analog supply current | at most 1.0 mA | | | 0.220 mA |
| start-up after the supply ramp, bound over the states the ramp can leave | at most 100 us | 51.6 us | slow | 46.6 us |
| non-overlap gaps (project rows) | 2 to 6 ns | 2.28 to 4.56 ns | fast, slow | 2.93 to 3.01 ns |
| early-phase order margin (project row) | at least 0.2 ns | 0.40 ns | fast | 0.52 ns |
| phase and plate-A edges, 10 to 90% (project row) | at most 2 ns | 0.33 ns | slow | 0.28 ns |
| lowest plate-B voltage (project row) | at least -300 mV | -32 mV | fast | -27 mV |
| input noise (stretch, estimate) | at most 0.5 nA rms | 0.092 nA | fast | 0.088 nA |
| settling at 10 MHz (stretch) | at most 40 ns | 37.6 ns | slow | 36.1 ns |
| SNDR, -3 dBFS tone, lowest over 5.22 to 5.38 uA and 64 phases (model) | at least 58 dB | 59.5 dB | fast | 59.5 dB |
| model against transistors, five DC levels | at most 0.5% FS | 0.44% FS | fast | 0.08% FS |
| decimator words that mismatch, unknown outputs after reset | 0 | 0 and 0 | | |
| readout (decimator and sequencer) setup slack, 5% derate | at least 0 | 8.31 ns | slow | |
| readout hold slack, 5% derate | at least 0 | 0.11 ns | fast | |
| readout route violations | 0 | 0 | | |
| crosstalk of the idle channels at 5 uA (project row) | at most 0.01% FS | 0.0006% FS | fast | 0.0001% FS |
| idle photodiode at 5 uA on its clamp (project row) | at most 20 mV | 0.72 mV | fast | 0.63 mV |
| switch error, first kept word after 5 to 0.5 uA (project row, model) | at most 0.1% FS | 0.0096% FS | tt | 0.0096% FS |
| switch sequence, model against transistors, M = 1 (project row) | at most 0.5% FS | | | 0.09% FS |
| idle switches' leakage into the summing node (project row) | at most 1 nA | 0.0059 nA | fast | 0.0002 nA |
| multiplexer's load on the summing node (project row) | at most 50 fF | 25.2 fF | slow | 23.8 fF |
| switch edge after the clock edge (project rows) | 10 to 40 ns | 11.7 to 17.8 ns | fast, slow | 13.4 to 14.4 ns |
| break before make (project row) | at least 0.2 ns | 0.44 ns | fast | 0.64 ns |
| sequencer words that fail, unknown outputs after reset (project rows) | 0 | 0 and 0 (344 words) | | |

The table follows the electrical characteristics of the datasheet, which gives
every corner. The `trim` bench found 1000 at tt, 1110 at slow and 0000 at fast.
The `model` bench, searching on the full scales that it predicts from
`dac_settle`, found the same codes. Its predicted full scales at those codes
were 5.261, 5.259 and 5.291 uA, against 5.257, 5.246 and 5.319 uA fitted to
the transistors' five levels, and its predicted pedestals 63.9, 69.5 and
48.8 nA against 65.1, 69.8 and 50.5 nA. The decimator rows come from its
Icarus testbench and from the routed block timed at the slow and fast
corners. signoff's own table labels these rows "met on the schematic",
because the blocks other than the core stay schematic. The integrator in
every run is the extracted netlist, which each run folder's `cells.spice`
opens with "integrator, extracted by Magic". The drawn core passes Magic DRC,
the kit's KLayout deck and netgen LVS in `signoff run signoff/integrator.toml`,
whose own row holds the OTA gain of the extracted core with the bias block and
comparator as load. The other five blocks are drawn too, but the rows of this
table use their schematics, with the routes of the drawn top. Each leaf's own
row on its extracted netlist is in "Drawn blocks", and every row with every
leaf extracted is in the note on the extracted rows.

The input noise is an estimate, because ngspice has no periodic noise analysis.
With the integrator held in phase 2, `.noise` gives the OTA noise in the band
and the summing-node noise from 2.5 MHz to 10 GHz. Cdac samples the summing
node at the end of every phase 2, and that charge, like the kT/C of Cdac,
folds into the band as a white sequence at 5 MHz. The three terms add in
root-sum-square.

| noise term | figure | tt |
|---|---|---|
| OTA noise in the band | `ota_na` | 0.005 nA |
| OTA noise sampled by Cdac | `sampled_ota_na` | 0.072 nA |
| kT/C of Cdac, taken at 85 C | `ktc_na` | 0.048 nA |
| root-sum-square | `inband_na` | 0.087 nA |

The SNDR and agreement rows come from the `model` bench. At each corner it
runs block benches on the extracted core: `ota_loop` for the leak and vth, a
slow ramp of the comparator for its offset, and `dac_settle`, which reads the
packet and the pedestal as output steps a cycle and the integrating
capacitance from a known 1 uA into the summing node. The full scale is the
packet step times Cint times 5 MHz. The model runs the trim search on these
predicted full scales, one short `dac_settle` a code, and takes the settling
error from one full `dac_settle` at the code it finds. The SNDR row holds over
the whole window that the trimmed-full-scale rows allow, 5.22 to 5.38 uA. A
NumPy copy of the model's update (`cahlux/screen.py`) screens 129 full scales
1.25 nA apart at 64 tone phases, 2^17 decisions each, and the real-number
model (`model/cahlux.sv`) runs in Icarus at the eight lowest points. Each
Icarus bitstream must equal the screen's decision for decision, and the row
is the lowest Icarus figure. `make sndr-grid` takes the lowest point again
over twice the full scales and phases from a run's model parameters. The whole
circuit runs the five DC levels at the model's code, 20 counted cycles a
level, beside the other block runs and only to compare: nothing of the model
comes from it. The bench prints its predicted full scale and pedestal beside
the ones fitted to the transistor levels.

The start-up row is a bound over the states that the supply ramp can leave,
because the ramp's own state follows numerical detail (at slow nine stray
packets under the sparse solver, none under KLU). `power_up` runs three short
records. The ramp run (the 10 us ramp and 10 us at full supply) counts the
strays and reads the state that the ramp leaves and the pedestal's lift. The
floor run starts at full supply with the output at ground and the summing
node at vref, more charge than any count of strays leaves, and reads its level
and lift after 13.4 us. The proof run starts 30 mV under vth and must fire a
packet and then a second one with every decision between them inside the
window. The bound is the 1 us from the supply's 90% point to the end of the
ramp, the floor run, the lift from the floor run's end to the proof's start
at the lowest of the three lift rates (which must agree within 25%), and the
proof's time to its first packet.

Four planted faults are run by `signoff run`: the bias block with its cascode
ports swapped (caught by `ota_dc_gain`), the bias block's copy of the master
drawn 0.5 um wide (about 70% of the packet is left unsettled, and
`dac_settling` reads 95.9 ns at tt; the same run gives the model its
parameters, so the fault moves the model too), the decimator's registers one
bit short (caught by
`decimator_bench`), the core's output via left out (caught by LVS in
`signoff/integrator.toml`), and the top's via from the threshold route onto the
comparator's input left out (caught by LVS in `signoff/top.toml`).

## Drawn blocks

Every block is drawn by a short gdstk script in `layout/`, and the top
`layout/cahlux.py` places the six and draws the routes between them by
coordinates. `make layout` writes each block's GDS and the top's into
`build/gds`, and `make plots` draws `doc/integrator_layout.png` and
`doc/cahlux_layout.png`. Each block has a configuration of its own in
`signoff/` with one row on the block alone, simulated extracted (capacitance
only), and passes Magic DRC, the kit's KLayout deck and netgen LVS. The figures
below come from `.ci/run` in a clean clone of commit 9a7f27e with an empty
HOME, and those of `inmux` and `cahlux4` from the clean-clone run of commit
6595947.

| block | size | area | wiring | matching | its own row | tt | slow | fast |
|---|---|---|---|---|---|---|---|---|
| `integrator` | 104.2 x 257.3 um | 26793 um2 | 1160 fF | pair ABBAABBA with dummies, common-centroid capacitor array with a dummy ring | OTA DC gain, at least 60 dB | 69.5 dB | 72.9 dB | 63.0 dB |
| `bias` | 65.4 x 114.1 um | 7469 um2 | 319 fF | master and copies ABCDDCBA with dummies, PMOS units ABCDDCBA, cascodes in one row | vth, 0.72 to 0.78 V | 0.751 V | 0.777 V | 0.724 V |
| | | | | | OTA tail current, 90 to 110 uA | 100.9 uA | 97.1 uA | 103.6 uA |
| `comparator` | 12.0 x 14.0 um | 168 um2 | 29 fF | pair AABBBBAA with dummies, halves mirrored about the axis | 1 mV resolved, at most 10 ns | 1.18 ns | 5.54 ns | 0.70 ns |
| `srlatch` | 14.5 x 8.5 um | 123 um2 | 25 fF | set and reset halves mirrored | bitstream edge, at most 2 ns | 0.19 ns | 0.20 ns | 0.15 ns |
| `clockgen` | 78.3 x 10.2 um | 799 um2 | 121 fF | phase-2 half drawn once and mirrored for phase 1 | shortest gap, at least 2 ns | 3.21 ns | 4.75 ns | 2.43 ns |
| | | | | | longest gap, at most 6 ns | 3.34 ns | 4.98 ns | 2.47 ns |
| `dacdrive` | 88.5 x 16.0 um | 1419 um2 | 195 fF | both driver pairs alike | plate-A edge, at most 2 ns | 0.20 ns | 0.27 ns | 0.18 ns |
| `cahlux` (top) | 249.0 x 324.0 um | 80676 um2 | 2274 fF | | conversion gain at tt, 5.82 to 6.18 uA | 6.094 uA | | |
| `inmux` | 115.5 x 20.4 um | 2357 um2 | 314 fF | four series switches alike in one row with end dummies | on-resistance, at most 200 ohm | 128.2 ohm | 126.3 ohm | 125.8 ohm |
| `cahlux4` (top) | 249.0 x 324.0 um | 80676 um2 | 2606 fF | | conversion gain of channel 0 at tt, 5.82 to 6.18 uA | 6.094 uA | | |

The bias units are drawn as two 10 um fingers for their common-centroid row,
and the schematic says the same. That finger width bins apart from the OTA
tail's 20 um fingers, which sets the tail 3.5% lower than one 20 um finger a
unit did (100.9 uA at tt against 104.6 uA). The drawn
comparator resolves 1 mV in 5.5 ns at slow against 2.4 ns on the schematic,
because of the wiring on its regeneration nodes.

The integrator sits at the origin with its controls along its south edge. The
DAC driver and the clock generator are stacked under it, both flipped so that
their outputs face north, each with a routing channel above it. The bias block
is west of the OTA, where the OTA's bias inputs leave the core. The comparator
and the latch are east of the OTA, beside the output riser. The routes run
north-south on met3 and east-west on met4 over the leaves, which use met2 and
below (the bias block's capacitors and the core excepted), and the script stops
on two nets that come closer than the spacing rule. The phase lines stay
south and east of the core, so none crosses the summing node or the output and
no shield was needed. The summing node leaves the OTA's gate on the west and
joins the array's summing-node strap, and the output leaves its riser east
under the OTA into the comparator. `signoff/top.toml` extracts the top flat and
matches it against `cells/cahlux.spice` (245 devices after parallel devices
merge), and its row runs the whole circuit at the two end levels on that
netlist with no route estimates.

![cahlux layout](doc/cahlux_layout.png)

### Routes

`benches/routes.inc` is written by `tools/route_loads.py` from the top
extracted flat less each leaf extracted alone (`signoff extract` of the layout
of commit 7283be1, whose geometry every later commit keeps). Each route is a capacitance to
ground, and where it is 0.05 fF or more, a coupling to the summing node or the
output. The benches place the groups on the nets they have. The summing
node's route to the photodiode pad lies outside the IP and stays an estimate
of 0.1 pF. In the four-channel top the pad routes reach the multiplexer's
inputs, and the summing node gains only a 1.85 um strap to the multiplexer,
but the benches keep the estimate on the summing node, which loads the loop
more. The routes of the four-channel top are not read from its extraction
yet; its own row runs on the top extracted flat.

| route | drawn | estimate before |
|---|---|---|
| `p1` | 45.9 fF | 30 fF |
| `p1b`, `p2b` | 12.1 fF, 9.8 fF | 15 fF each |
| `p2` | 26.1 fF | 25 fF |
| `p1e`, `p2e` | 8.2 fF, 5.4 fF | 20 fF each |
| `ah`, `ahb`, `al`, `alb` | 11.1, 13.0, 11.1, 8.9 fF | 10, 20, 10, 10 fF |
| `outp`, `outn` | 1.3 fF, 1.2 fF | 2 fF each |
| `d` | 42.9 fF | none |
| `tq3` to `tq0` | 3.1, 2.0, 5.2, 4.4 fF | none |
| `vth` | 17.9 fF, with 2.37 fF to `out` and 1.20 fF to `pd` | none |
| `vbp`, `vbpc`, `vbn`, `vbnc` | 23.0, 27.8, 24.9, 18.2 fF | none |
| `pd` (summing node) | 7.1 fF, with 0.62 fF to `out`, and the pad estimate | 0.1 pF pad estimate |
| `out` | 1.8 fF | 50 fF |

No phase line or plate-A control couples 0.05 fF or more to the summing node
or the output.

### What runs on what

A whole-circuit cycle with every leaf extracted costs 1.11 to 1.23 times a
cycle on the leaves' schematics, and CI is already over its wall-time budget
(see below), so CI's whole-circuit and block benches keep the leaves as
schematics with the drawn routes. The core is extracted in every bench. Each
leaf's own row runs on its extracted netlist, and the top's row on the top
extracted flat. `make extracted` runs every row of `signoff/cahlux.toml` at the
three corners with every leaf extracted. All 32 rows were met there on commit
9da3a9b, before the multiplexer went into the benches, and its figures are in
the note on the extracted rows in `doc/`. It has not been run on the
four-channel top.

`make cycle-cost` times the top's bench one run at a time on this machine. On
commit 7283be1, where the bench ran two runs of 122 cycles side by side:

| netlist | tt | slow |
|---|---|---|
| core extracted, leaves schematic | 0.365 CPU-s a cycle | 0.450 CPU-s a cycle |
| core and leaves extracted | 0.450 CPU-s a cycle | 0.499 CPU-s a cycle |
| top extracted flat | 0.418 CPU-s a cycle | 0.492 CPU-s a cycle |

## Four-channel front end

`cahlux4` places the input multiplexer `inmux` in front of the summing node of
an unchanged `cahlux`. Each channel has one NMOS series switch from its
photodiode to the summing node and an NMOS clamp from the photodiode to
ground. The selected channel has its switch closed and its clamp open, and
every idle channel the reverse, so every photodiode stays at 0 V: the
selected one on the virtual ground and the idle ones on their clamps, which
carry their photocurrent to ground. With `ch` at 00 `cahlux4` is the
single-channel part on `pd0`, and every whole-circuit bench runs it that way,
so every row of the specification is measured through the multiplexer.

`ch` is retimed by a latch a bit that opens 10 to 40 ns after the rising clock
edge, on `clk` delayed by two long-channel inverters, so that the switches
move inside phase 1 after plate B has left the summing node. A weak keeper
holds each latch while it is closed. Cross-coupled gates open the old series
switch before its clamp closes and the new clamp before its series switch
closes, so two series switches never conduct together.

```
          +------------------------------------------------ cahlux4 --+
 pd0 o----+---+                                                           |
 pd1 o----+---+   +------------------+  sum   +----------+                |
 pd2 o----+---+-->| inmux            |------->| cahlux   |----------------+--o bs ----+
 pd3 o----+---+   | switches, clamps |  (pd)  |          |                |           |
          |       +--------^---------+        +----^-----+                |           v
          +----------------|-----------------------|----------------------+   readout: decimator
                           | ch retimed    clk o---+                              and sequencer
                ch1 ch0 o--+<-------------------- ch ---------------------------------+--o word, valid, tag
```

| port | direction | function |
|---|---|---|
| `avdd`, `dvdd`, `vss`, `clk`, `vref`, `ibias`, `bs`, `trim[3:0]` | | as `cahlux` |
| `pd0` to `pd3` | analog | photodiode cathodes, anodes on the substrate |
| `ch[1:0]` | input | channel number on `dvdd`, from the sequencer or static |

The sequencer, `rtl/sequencer.sv`, sits beside the decimator in
`rtl/readout.sv`. It moves `ch` at a word boundary every 1 + M words (M from 1
to 8), drops the first word after each switch, whose 255-decision kernel holds
two channels, and tags each kept word with its channel. A fixed mode holds one
channel. Reset, a change of mode and a change of the fixed channel count as a
switch. A channel gives M words a visit, so each channel's word rate is
M x 39.06 / (4 (1 + M)) kS/s, 4.88 kS/s at M = 1 and 8.68 kS/s at M = 8.

| readout port | direction | function |
|---|---|---|
| `clk`, `reset` | input | 5 MHz clock, synchronous active-high reset |
| `bitstream` | input | `bs` of `cahlux4` |
| `fixed`, `fixed_channel[1:0]` | input | hold one channel in place of the scan |
| `visit_words[3:0]` | input | M, words kept a visit |
| `ch[1:0]` | output | to `cahlux4`, moved on the edge of the old word's last decision |
| `word[14:0]`, `valid`, `tag[1:0]` | output | kept word, its one-clock strobe and its channel |

The drawn multiplexer is turned a quarter and placed inside the modulator's
outline, between the summing-node trunk and the p1 riser, so `cahlux4` keeps
the 249 by 324 um of `cahlux`. Its `sum` pin lies level with the modulator's
summing-node pin and joins it by a 1.85 um met4 strap that crosses no other
net. The clock reaches it from the modulator's `clk` pad along a track between
the clock generator and channel A. `signoff/cahlux4.toml` extracts the whole
flat, matches it against `cells/cahlux4.spice` (362 devices) and runs its row
on channel 0 with no route estimates (6.094 uA at tt, extracted, in the
clean-clone run of 6595947).

![cahlux4 layout](doc/cahlux4_layout.png)

The rows of the four-channel part are project rows of `signoff/cahlux.toml`
and are in the results table above. The crosstalk has a run of its own in
`modulator_dc`: channel 0 at 2.5 uA dark, with the three idle photodiodes at
5 uA, and dark again, at reltol 1e-4, the lit level read against the mean of
the dark ones. The switch error comes from the model with each corner's block
parameters and the switch charge that the `inmux` bench measures on the
schematic (-0.44 fC at tt, -1.29 fC at slow, -0.15 fC at fast, in the
clean-clone run of 6595947). The model bench runs one switch
sequence on transistors at M = 1 and typical, four visits of 260 cycles side
by side, and compares each channel's kept word with the model's.
`make sequence` runs it at slow and fast and at M = 8 on all three corners.
In its one run, on the tree of commit 8af73f4 with the integrator core
extracted and the other blocks as schematics, the switch error on transistors
was at most 0.018% FS, and the model agreed
within 0.28% FS at tt and slow but 0.53% FS at fast, where the model's full
scale reads low (switch-sequence note in `doc/`, and `signoff/pending`).

![switch sequence at M = 8](doc/sequence.png)

## Use

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice, Magic, netgen, KLayout, the sky130A PDK under
`$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD and the OpenROAD flow scripts
under `$FLOW_HOME`. Only a
run whose last line reads SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

Two commands do all the set-up on a fresh machine. Both make a Python virtual
environment under `build/` with the pinned packages of `requirements.txt`.

```
make convert    # whole circuit on transistors at typical, ones-density at five photocurrents
make test       # tests of the measurement code
```

`make convert` builds the core's layout, then prints the ones-density of each
level, counted with the residual integrator charge, and the best-fit full
scale, range and linearity. The run is kept in `build/convert`. `make test`
runs 211 tests and one listed miss: the ideal first-order loop under the
conditions of the column-level paper ("A Prototype CMOS Image Sensor with a
Column-Level Modulation Architecture", section on the SQNR of the first-order
1-bit modulator) averages 48.4 dB over 32 tone phases, 3.8 dB under the
paper's 52.19 dB time response, whose tone phase and start state the paper
does not give. That test is marked as an expected failure, and the same mean
meets the paper's linear model (50.7 dB at -0.1 dB) within 3 dB and its
behavioural 48 dB.
`make tables` regenerates the gm/ID, switch and inverter-delay tables in
`tables/` that the devices were sized from. `make sweep` runs the model over
full scales of 4.8 to 7.0 uA at the typical parameters and redraws
`doc/sndr_full_scale.png`, `make flow` takes the decimator and the sequencer through the flow
into `build/flow`, `make offsets` runs 30 mismatch samples of the comparator's
trip point at each corner, `make trim-count` runs the trim search from bit counts, `make power-up-check`
holds the start-up bound against one full record at slow and runs it under
KLU, `make sndr-grid` reads the SNDR window on twice the model bench's grid, and
`make datasheet` redraws the transfer and spectrum
plots from the last `signoff run signoff/cahlux.toml`. `make extracted` runs every
row of the whole circuit with every leaf extracted, and `make cycle-cost` times
a whole-circuit cycle on schematic leaves, extracted leaves and the flat top.
`make sequence` runs the switch sequence on transistors against the model at
slow and fast and at M = 8, and `make sequence-plot` draws `doc/sequence.png`
from its M = 8 run at typical.
CI runs `.ci/run`, which builds the layout, then runs the tests and the
configurations of the drawn blocks (`integrator`, `bias`, `comparator`,
`srlatch`, `clockgen`, `dacdrive`, `inmux` and both tops, `top` and
`cahlux4`, each with DRC, LVS and its own rows) beside `signoff run
signoff/cahlux.toml`, and prints the longest run of each bench, the pending
list, and its own wall and CPU time.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one subcircuit a block, devices only: `bias`, `ota`, `dac`, `integrator`, `comparator`, `srlatch`, `clockgen`, `dacdrive`, `inmux`, the top `cahlux` and the four-channel top `cahlux4` |
| `benches/` | ngspice testbenches, one a row group or a block, the whole-circuit sources in `dut.inc`, the four-channel top on its photodiodes and channel select in `four_channel.inc`, with the route loads added in `whole_circuit.inc`, and the route loads between the blocks in `routes.inc` (generated) |
| `cahlux/` | measurement code that the benches call after each run, the DC transfer bench, the trim search and its bit-count reading, the model bench, the switch sequence, the offset bench's reading, the spectrum and SNDR code and the model's sweep of full scale |
| `model/` | real-number SystemVerilog model of the modulator and of the four-channel part, with the tone and visit testbenches |
| `rtl/` | the sinc-squared decimator, the channel sequencer and the readout top that holds both |
| `flow/` | the readout's stock ORFS configuration, constraints and flow script |
| `layout/` | gdstk scripts: `devices` (MOS, taps, vias), the core (`ota`, `capacitors`, `switches`, `integrator`), the leaves (`bias`, `comparator`, `srlatch`, `clockgen`, `dacdrive`, `inmux`), the top `cahlux` and the four-channel top `cahlux4` |
| `signoff/` | the sign-off configurations of the whole circuit, each drawn block and the top, the locked limits and the pending list |
| `sweeps/` | configurations of the runs outside CI: crossings, the comparator's offset spread, the trim from bit counts, the start-up check, the cost of a cycle and the switch sequence |
| `tables/` | generated sizing tables |
| `tests/` | tests of the measurement code, the bitstream cases they read in `tests/cases/` (written by `make_cases.py`, listed with their expected figures in `cases.toml`), figures typed in from a reference paper in `tests/fixtures/`, and planted faults in `tests/faults/` |
| `tools/` | generators of the sizing tables, the plots in `doc/` and the route loads, and CI's run-time reading |
| `doc/` | datasheet, design review, design notes, the notes of the crossing, offset, trim-count and extracted-row runs, and the plots |

## Benches and run time

CI's cost is counted in whole-circuit cycles, each of the four-channel part
on channel 0. The table gives the cycles that each whole-circuit bench
simulates. `modulator_dc` runs its five levels as two, two and one level in
three runs side by side, and its crosstalk run (three levels of 4 settling and
20 counted cycles at reltol 1e-4) beside them. `power_up` runs its ramp run
(101 cycles) and then its floor run (70) beside its proof run (133). `trim`
runs 100 cycles a code (two levels of 10 settling and 40 counted cycles) at two
or three codes, and the `model` bench 110 cycles for its five levels beside its
comparator ramp and settling run, and at tt the four visits of the switch
sequence (260 cycles each) beside all of it. `sum_offset` runs the blocks of
`dac_settle` for 8 cycles at a tighter tolerance. The command benches share
six ngspice slots (`trim.ngspice_slot`), so that signoff's plain decks keep two
of the eight cores.

| bench | cycles a run | runs | cycles in all | longest run |
|---|---|---|---|---|
| `modulator_dc` | 244, 244, 122 and 72 side by side | 3 corners | 2046 | 549 s (slow) |
| `pd_bias` | 60 | 3 corners and 5 samples at tt | 480 | 75 s |
| `power_up` | 171 beside 133 | 3 corners | 912 | 444 s (slow) |
| `trim` | 200 to 300 | 3 corners | 600 to 900 | 390 s (tt) |
| `model` | 110, and 4 x 260 at tt | 3 corners | 1370 | 696 s (tt) |
| `top` (drawn top, flat) | 42 beside 42 | tt | 84 | 80 s |
| `top4` (drawn four-channel top, flat) | 42 beside 42 | tt | 84 | 103 s |
| whole circuit | | | 5576 to 5876 | |
| `sum_offset` (blocks) | 8 | 30 samples at tt | 240 | 15 s |

One run at a time (`make cycle-cost` on commit 7283be1, when the top's bench ran
two runs of 122 cycles and had no multiplexer), a whole-circuit cycle
costs 0.365 CPU-s at tt and 0.450 CPU-s at slow with the leaves as schematics,
0.450 and 0.499 CPU-s with every leaf extracted, and 0.418 and 0.492 CPU-s on
the top extracted flat. The multiplexer adds about 40% to a cycle (design
notes, four-channel front end).

The longest runs come from `.ci/run` in a clean clone of commit 6595947 with an
empty HOME, beside the other runs, and include the time that a command bench
waited for an ngspice slot. That run took 996 s of wall time and 6270 s
(104 CPU-minutes) of CPU on this 8-core machine, and ended SIGNOFF PASS for
all ten configurations (the whole circuit, the core, the six leaves and the
two tops), which run side by side. The budget is 30 minutes and 240
CPU-minutes on the slowest machine of this kind, with every bench under half
of its 30-minute time-out, judged here at 3.5 times a run. At 3.5 times this
run is 58 minutes and 364 CPU-minutes, and its longest bench (the `model`
bench at tt) 40.6 minutes, over signoff's 30-minute time-out itself, so CI
would fail on that machine. None of the three holds. Before the multiplexer
went into the benches, the clean-clone run of commit 9a7f27e took 570 s, 64
CPU-minutes and 321 s for its longest bench. The budget is listed in
`signoff/pending`, with the runs that tried to meet it in the CI-time note of
the design notes. Clean-clone runs of one commit here have spread by over 30%.

The crossings of the supply, temperature and passive ranges are run outside CI
by `make crossings`. Their figures are in the crossing-runs note in `doc/`,
and come from the single-channel top, before the multiplexer went into the
benches. They have not been run on the four-channel top.
The comparator's offset spread (`make offsets`, about 26 CPU-minutes a
corner), the trim from bit counts (`make trim-count`, 30 to 40 minutes of one
thread a corner), the start-up check (`make power-up-check`) and the SNDR grid
check (`make sndr-grid`) run outside CI too, with their results in the notes in
`doc/`. The crossings ran with every block extracted. At slow transistors with
low passives the start-up bench refused its own runs (the lift rates disagree
by more than 25%, and on schematic leaves the proof is too short for two dark
packets), so the start-up bound is not measured at that crossing.
