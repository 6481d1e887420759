Full-scale trim from bit counts
===============================

The ``trim`` bench reads the ones-density of each level from its bit count
corrected by the residual integrator charge, which a tester cannot see. A
tester sees the bitstream ``bs``, or the decimator's words, so it must count
long enough that the uncorrected count still tells neighbouring codes apart.
We ran a code search on the whole circuit with bit counts long enough for
that, read the same records both ways, and compared the codes.

Procedure on a tester
---------------------

The trim runs at 5 MHz with the part at each candidate code:

- Hold 0.5 uA, wait 10 clocks, and count the ones of the next 384 clocks.
  Do the same at 4.5 uA.
- The full scale is 4 uA x 384 / (ones at 4.5 uA - ones at 0.5 uA).
- Measure code 0001, the highest weight. The capacitor weights (a base of
  911.6 fF and 20.6 fF a weight step) give a step of FS(0001) x 20.6 / 1220.6,
  and the predicted weight is ``round(15 - (FS(0001) - 5.30) / step)``
  (``trim`` = weight xor 1110). Measure it.
- If its full scale misses 5.30 uA by more than half the step between the
  two measured codes, measure its neighbour towards 5.30 uA.
- Keep the code whose full scale is nearest 5.30 uA.

The search starts from the top because the lowest weights overload the
4.5 uA level at fast.

With the decimator, drop the first three words after each step of the
current, add the next three, and divide by 49152 (three words of 16384) to
get the density. Each level then takes 768 clocks, about 154 us.

Counted cycles
--------------

Over N cycles the ones count equals N times the density, less the change of
the integrator state in packet steps from the first cycle to the last. The
state of a first-order loop stays within a band one packet wide, so each
level's count is within one of N times its density. The density difference
(0.755 at 5.30 uA) is then within 2/N, and the full scale within 2.65/N of
itself.

A trim step is 1.72% of the untrimmed full scale. It is smallest near the
target at fast, where code 0000 already gives 5.3 uA and a step is 0.09 uA,
so half a step is 0.85% of 5.30 uA. The count must therefore be at least 312,
and we count 384 cycles, which is three decimator words. The bound is then
0.69%.

We checked the bound on the ideal loop with
``build/venv/bin/python -m cahlux.trimcount --ideal``. It draws 2000 full
scales from 5.1 to 5.5 uA and start states across the band (seed 1), runs
both levels with 10 settling cycles, and gives the worst error of the full
scale against the bound at 5.30 uA.

.. list-table::
   :header-rows: 1

   * - Counted cycles
     - Bit counts
     - Decimator words
     - Bound
   * - 128
     - 1.825%
     - 0.133% (1 word)
     - 2.070%
   * - 256
     - 0.817%
     - 0.075% (2 words)
     - 1.035%
   * - 320
     - 0.708%
     - 0.075% (2 words)
     - 0.828%
   * - 384
     - 0.625%
     - 0.042% (3 words)
     - 0.690%
   * - 512
     - 0.439%
     - 0.031% (4 words)
     - 0.518%

The sum of K consecutive words is the sum of 128 bit counts over windows of
128K clocks, each window one clock later than the last, so the start and end
states are averaged over 128 clocks. This is why words do so much better
than a plain count of the same length. The words were checked on the ideal
loop only, because the whole-circuit runs do not include the decimator.

Results on transistors
----------------------

The command ``python3 -m cahlux.trimcount`` runs the ``trim`` bench's search
at one corner, one whole-circuit deck a code, one after another, with 384
counted cycles a level. Each method makes its own search from its own
figures, and every code that either search names is run once. From each
record it takes three full scales:

- from the bit counts over the 384 cycles (what a tester does),
- from the residual charge over the first 40 counted cycles of each level
  (what the ``trim`` bench does),
- from the residual charge over all 384 cycles, as the reference.

The figures below come from the runs

::

   signoff sim sweeps/trim_count.toml trim_count --corner tt

and the same at slow and fast, side by side, one thread each. The whole
circuit is on transistors, with the integrator core extracted from its layout
(capacitance only) and the other blocks as schematics. The runs were made
before the whole-circuit sources moved to the KLU solver, and with an
earlier search that ran both ends of the range, the predicted code and its two
neighbours. The table holds every code of those runs. The picks come from
reading the same records again with ``--reuse`` under the search above, whose
codes are a subset of them (0001, 1000 and 1001 at tt, 0001 and 1110 at slow,
0001 and 0000 at fast).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Weight
     - Ones at 0.5 and 4.5 uA
     - Bit counts (uA)
     - Residual, 40 cycles (uA)
     - Residual, 384 cycles (uA)
   * - tt
     - 1110
     - 0
     - 46, 378
     - 4.6265
     - 4.6303
     - 4.6299
   * - tt
     - 1011
     - 5
     - 42, 340
     - 5.1544
     - 5.1547
     - 5.1549
   * - tt
     - 1000
     - 6
     - 41, 334
     - 5.2423
     - 5.2578
     - 5.2584
   * - tt
     - 1001
     - 7
     - 41, 327
     - 5.3706
     - 5.3636
     - 5.3645
   * - tt
     - 0001
     - 15
     - 35, 283
     - 6.1935
     - 6.1965
     - 6.1972
   * - slow
     - 1110
     - 0
     - 42, 334
     - 5.2603
     - 5.2461
     - 5.2460
   * - slow
     - 1111
     - 1
     - 41, 327
     - 5.3706
     - 5.3699
     - 5.3704
   * - slow
     - 0001
     - 15
     - 31, 249
     - 7.0459
     - 7.0419
     - 7.0401
   * - fast
     - 1110
     - 0
     - 52, 384 (overloaded)
     - 4.6265
     - 4.2046
     - 4.5827
   * - fast
     - 0010
     - 12
     - 41, 340
     - 5.1371
     - 5.1391
     - 5.1398
   * - fast
     - 0011
     - 13
     - 40, 334
     - 5.2245
     - 5.2279
     - 5.2281
   * - fast
     - 0000
     - 14
     - 39, 329
     - 5.2966
     - 5.3173
     - 5.3176
   * - fast
     - 0001
     - 15
     - 40, 324
     - 5.4085
     - 5.4054
     - 5.4057

.. list-table::
   :header-rows: 1

   * - Corner
     - Bit counts
     - Residual, 40 cycles
     - Reference
     - Worst bit-count error
     - CPU time
   * - tt
     - 1000
     - 1000
     - 1000
     - 0.31%
     - 40 min
   * - slow
     - 1110
     - 1110
     - 1110
     - 0.27%
     - 28 min
   * - fast
     - 0000
     - 0000
     - 0000
     - 0.40%
     - 38 min

The picks agree at every corner, and they are the codes that the ``trim``
bench finds. The earlier search picked the same codes from the same records.

The worst bit-count error is taken against the reference over the codes inside the
loop's range. It stays under the 0.69% bound, and the 40-cycle residual
stays within 0.03% of the reference. With ``--count 40``, which builds
exactly the trim bench's decks, the residual full scales at tt were within
0.5 nA of the 40-cycle column above, while the 40-cycle bit counts of codes
1000, 1001 and 0110 all read 5.5172 uA.

Margins and the overload at fast
--------------------------------

The picks agree, but with thin margins. At tt the target lies 0.011 uA
below the midpoint of codes 1000 and 1001, at slow 0.008 uA below that of
1110 and 1111, and at fast 0.027 uA above that of 0011 and 0000. The pick
flips when the count errors of the two codes add up to more than twice that
margin, and at the bound they can reach 0.073 uA together, so at every corner
another part or start state could give a tester the other code. All six
contending codes lie inside the window of 5.22 to 5.38 uA.

Resolving half a step keeps a tester's pick on the best code or one of its
neighbours. It does not by itself keep that neighbour inside the window,
since half a step plus the bound (0.098 uA at slow) exceeds the window's
half-width of 0.08 uA.

At fast, code 1110 overloads the 4.5 uA level. Its full scale, 4.08 uA on a
line through weights 12 to 15, lies below the input plus the pedestal, so
every decision is a one and each method reads a different wrong full scale
(4.63, 4.20 and 4.58 uA). In the earlier search this end only set the
prediction, and both searches still contained 0000. The search above never
measures it.
