# cahlux

cahlux is photocurrent-to-bitstream IP for the optical-sensor input of a SKY130
microcontroller, for reflective encoders and proximity sensing. It is a
first-order, 1-bit, charge-balancing sigma-delta modulator clocked at 5 MHz.
Its ones-density tracks a photodiode current of 0 to 5 uA, and a sinc-squared
decimator (OSR 128, 19.53 kHz band) is planned behind it.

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

## Results

Every figure below comes from the schematic (transistors with estimated wire
loads, no layout yet) in the run `signoff run signoff/cahlux.toml` at the
three corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.62 V,
-40 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). The worst
corner is given, with the typical value beside it.

| row | limit | worst | at | typical |
|---|---|---|---|---|
| OTA DC gain over the used output range | at least 60 dB | 66.9 dB | fast | 71.1 dB |
| phase margin, integrating phase | at least 60 deg | 74.5 deg | fast | 76.1 deg |
| phase margin, sampling phase | at least 45 deg | 56.1 deg | slow | 59.2 deg |
| packet settling to 0.1% | at most 80 ns | 39.8 ns | slow | 39.2 ns |
| comparator, 1 mV resolved | at most 10 ns | 2.48 ns | slow | 0.78 ns |
| DC linearity, five levels | at most 1% FS | 0.016% FS | slow | 0.011% FS |
| full scale at typical | 5.82 to 6.18 uA | | | 6.06 uA |
| input range | at least 5.1 uA | 5.24 uA | fast | 6.00 uA |
| photodiode node, five mismatch samples | at most 20 mV | 7.73 mV | tt sample 1 | |
| photodiode node, every corner (project row) | at most 20 mV | 7.77 mV | fast | 6.94 mV |
| ones-density in the dark, samples and corners (project rows) | at least 0.25% | 0.87% | slow | 1.03% |
| analog supply current | at most 1.0 mA | | | 0.226 mA |
| start-up after the supply ramp | at most 100 us | 56.6 us | slow | 31.8 us |
| non-overlap gaps (project rows) | 2 to 6 ns | 2.29 to 4.55 ns | fast, slow | 2.95 to 2.99 ns |
| early-phase order margin (project row) | at least 0.2 ns | 0.41 ns | fast | 0.53 ns |
| phase and plate-A edges, 10 to 90% (project row) | at most 2 ns | 0.31 ns | slow | 0.27 ns |
| lowest plate-B voltage (project row) | at least -300 mV | -44 mV | fast | -37 mV |
| input noise (stretch, estimate from .noise, sampled OTA noise and kT/C) | at most 0.5 nA rms | 0.088 nA | fast | 0.083 nA |
| settling at 10 MHz (stretch) | at most 40 ns | 39.8 ns | slow | 39.2 ns |

The dark and noise rows come from later runs on the schematic, `signoff sim
signoff/cahlux.toml pd_bias` and `signoff sim signoff/cahlux.toml noise`, at the
same corners and samples. In these runs the dark ones-density is read from the
residual integrator charge, as in `modulator_dc`, so it resolves the pedestal
below one packet in the 120 counted cycles.

The input noise is an estimate, because ngspice has no periodic noise analysis.
With the integrator held in phase 2, `.noise` gives the OTA noise in the band
and the summing-node noise from 2.5 MHz to 10 GHz. Cdac samples the summing
node at the end of every phase 2, and that charge, like the kT/C of Cdac,
folds into the band as a white sequence at 5 MHz. The three terms add in
root-sum-square.

| noise term | figure | tt |
|---|---|---|
| OTA noise in the band | `ota_na` | 0.005 nA |
| OTA noise sampled by Cdac | `sampled_ota_na` | 0.068 nA |
| kT/C of Cdac, taken at 85 C | `ktc_na` | 0.048 nA |
| root-sum-square | `inband_na` | 0.083 nA |

The rows that the specification sets on the extracted core are met on the
schematic only, because the core is not drawn yet. The SNDR row and the model
agreement need the real-number model, and the decimator rows need the
decimator. All of these stand in `signoff/pending`, which also lists every part
not built yet.

## Use

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice and the sky130A PDK under `$PDK_ROOT`. Only a
run whose last line reads SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

Two commands do all the set-up on a fresh machine. Both make a Python virtual
environment under `build/` with the pinned packages of `requirements.txt`.

```
make convert    # whole circuit on transistors at typical, ones-density at five photocurrents
make test       # tests of the measurement code
```

`make convert` prints the ones-density of each level, counted with the
residual integrator charge, then the best-fit full scale, range and linearity.
The run is kept in `build/convert`.
`make tables` regenerates the gm/ID, switch and inverter-delay tables in
`tables/` that the devices were sized from. CI runs `.ci/run`, which runs the
tests, then `signoff run signoff/cahlux.toml`, and prints the pending list and
its own wall time.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one subcircuit a block: `bias`, `ota`, `dac`, `integrator`, `comparator`, `srlatch`, `clockgen`, `dacdrive`, and the top `cahlux` |
| `benches/` | ngspice testbenches, one a row group, and the whole-circuit sources in `whole_circuit.inc` |
| `cahlux/` | measurement code that the benches call after each run |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tables/` | generated sizing tables |
| `tests/` | tests of the measurement code, and planted faults in `tests/faults/` |
| `doc/` | design review and design notes |

## Benches and run time

The whole-circuit benches (`modulator_dc`, `pd_bias`, `power_up`) run about
650 cycles each. The first typical run of `modulator_dc` took 3 min 27 s on one
thread, about 0.32 s a cycle, against the 10-minute bound above which it would
have been split into parallel runs of single levels. signoff runs benches and
corners side by side. On 8 cores `.ci/run` in a clean clone took 376 s of wall
time.

The crossings of the supply, temperature and passive ranges are run outside CI
by `make crossings`. Their figures are in the crossing-runs note in `doc/`.
