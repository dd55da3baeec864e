Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan. Each row below is a fault that was shown with a worked
case, the fix taken, and the test or run that covers it. Status is *run* where the
covering run exists in this tree and was executed, *pending* where the part it
needs is not built yet (it then stands in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - At the -6 dBFS peak integrator 1 swings ±0.343 V a side. At 1.14 V and 125 C
       the four stacked output devices share 0.114 V each, the OTA gain can drop to
       40 to 46 dB there, and no locked corner combined 1.14 V with 125 C.
     - major
     - Block rows and the SNDR row run every corner at -40 C and 125 C. The output
       stack is sized at 1.14 V and 125 C. The model takes the gain as a function
       of output voltage.
     - ``ota1_dc`` prints ``gain_swing_db`` beside ``gain_db``; ``ota1_gain`` row
       at ss_cold with 125 C; the model's gain table
     - run (model pending)
   * - 2
     - About 33 long transistor runs in CI would take 25 to 75 minutes on 8 cores
       against a 30-minute aim.
     - major
     - The offset bench uses 56 cycles corrected by integrator 1's state change.
       Planted faults aim at block rows. One 300-cycle run is timed.
     - Wall times in the README (one ``uc1`` run at tt on one thread, seconds per
       cycle, the whole CI run). One run takes 6.3 minutes, over the 5-minute
       budget (17.7 minutes on the first circuit); the whole CI run takes 25 to
       30 minutes on 8 cores.
     - run (record budget missed)
   * - 3
     - Each side of a folded cascode slews at Itail/(2 CL), half the first estimate,
       and the charge that integrator 2's Cs draws from integrator 1 in phase 1
       was left out of the settling budget.
     - minor
     - Settling budget redone at the real load.
     - ``int1_step`` carries the whole of integrator 2 as its load, at every corner
       and both temperature ends
     - run
   * - 4
     - The 76 dB stretch had no margin at ff_hot once OTA thermal noise in phase 2
       and 18 µVrms of flicker were counted.
     - minor
     - Cs raised to 0.75 pF (375 fF unit), flicker allocated 12 µVrms with about
       50 µm² per input device.
     - Model's ``sndr_stretch`` row at ff_hot with noise from ``.noise``
     - pending (model)
   * - 5
     - At exactly 50 dB the gain error 1/(A beta) is 0.53 to 0.58 %, which with
       mismatch, settling and coupling overruns the ±1 % gain row.
     - minor
     - Internal target of 56 dB at rest. Output wiring under 2 fF to the summing
       nodes (1 fF is drawn in each int1_sc side today).
     - ``int1_gain`` with 10 mismatch samples; ``ota1_dc`` at both temperature ends
     - run (extracted core pending)
   * - 6
     - DC inputs of 0.40 and 0.45 V at 1.14 V and 125 C clip both integrators and
       lose 5.6 to 8 counts of 256.
     - minor
     - DC range stated as ±0.4 V differential, to be shown by a recorded run.
     - Make target ``dc-range`` (uc1 at 0.40 V, ss at 1.14 V and 125 C)
     - pending
   * - 7
     - Non-overlap and early lead were budgeted at ss_cold and ff_hot, but the gates
       are fastest at ff, 1.32 V, -40 C and slowest at ss, 1.14 V, 125 C.
     - minor
     - Minimum gap checked at ff with -40 C, maximum at ss with 125 C.
     - ``make overlap`` runs the ``clockgen`` bench there and records the result in
       ``doc/results/overlap.txt``
     - run
   * - 8
     - The model needs integrator 2's gain, leak and charge sharing, and no bench
       gave them.
     - minor
     - The model bench simulates both integrators itself and fails on a missing
       parameter.
     - A test that removes integrator 2's parameters
     - pending (model)
   * - 9
     - Integrator 2's summing node settles at VCMI + 0.6 V - VDD/2, and so does
       integrator 1's in test mode. A test mux tied to VCMI would move integrator
       1's summing node to 0.6 V and starve the PMOS tail at ss.
     - minor
     - The mux connects to VCMO. ``ota_loop`` biases integrator 2 at its own common
       mode.
     - ``uc1`` and ``uc2`` print ``vsum1_cm`` and ``vsum2_cm``; ``test_count`` at
       ss_cold
     - run
   * - 10
     - DCLK's edge was not named although the controller samples DOUT on it.
     - minor
     - DCLK rises with P2, giving DOUT about 400 ns of setup and 490 ns of hold.
     - ``uc2`` prints the controller's ``count`` beside the bench's own
       ``bench_ones`` over the same cycles, at every corner
     - run (equal in all six runs)
   * - 11
     - Once integrator 1 is drawn, its two leaf cells would be extracted apart and
       joined by SPICE, so the wiring between the OTA and the capacitor array
       (say 12 fF between an output and its summing node, 0.8 % of gain) would be
       missing from ``ota1_dc``, ``int1_step``, ``int1_gain``, the model, ``uc1``
       and ``uc2``, while one analog row could not hold three extracted limits.
     - major
     - The layout is attached to an assembled integrator 1 cell and its extracted
       netlist replaces integrator 1 in those benches.
     - Drawn core and its analog configuration
     - pending (drawn core)

Review of the first circuit
---------------------------

The first circuit was reviewed in the same way, with runs of copies of its decks.
These rows are the findings that this tree acts on so far; the others (gain at
swing, charge injection of the reference gates, the faults of the next work) stand
with the corners and the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 12
     - The modulator's transient ends in NaN a few nanoseconds after a rising CLK
       edge, at every corner, in most 300-cycle records. Solver settings only move
       the stop.
     - blocking
     - The StrongARM's nodes carry tens of fF and its tail passes a few µA, the
       NOR latch gives way to a keeper latch, and the clock generator has no RC
       delay lines (design notes, "Records ended in NaN as phase 1 started").
     - ``make robust``, eight seeded 64-cycle records at each corner
       (doc/results/robust.txt); every uc1, uc2 and offset run of the CI signoff run
     - run
   * - 13
     - One 300-cycle record took about 17 minutes of one thread at tt against a
       budget of 5, so the locked rows cannot fit CI on 8 cores, nor on 2.
     - major
     - The clock generator cut from 86 transistors and four RC lines to 46
       transistors. A 100 ns print step saved 9 % more but broke the power-up,
       so the benches keep 20 ns.
     - Wall time of ``make uc1`` (6.3 minutes) and of two CI runs (25.3 and 29.6
       minutes, 184.5 and 217.6 core-minutes) in the README
     - run (record budget missed)
