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
       at ss_cold with 125 C; the model's gain table, which sets the SNDR's
       lowest case (70.5 dB at ff, 1.14 V, 125 C, row ``sndr_low_supply``, in
       the CI run of 2bae004)
     - run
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
     - Model's ``sndr_stretch`` row with noise from ``.noise``: 74.8 dB at ff,
       125 C and 72.2 dB at ss, 125 C, so the stretch is still missed (signoff/pending)
     - run
   * - 5
     - At exactly 50 dB the gain error 1/(A beta) is 0.53 to 0.58 %, which with
       mismatch, settling and coupling overruns the ±1 % gain row.
     - minor
     - Internal target of 56 dB at rest. Output wiring under 2 fF to the summing
       nodes (1 fF is drawn in each int1_sc side today).
     - ``int1_gain`` with 10 mismatch samples; ``ota1_dc`` at both temperature ends,
       both on the extracted core
     - run
   * - 6
     - DC inputs of 0.40 and 0.45 V at 1.14 V and 125 C clip both integrators and
       lose 5.6 to 8 counts of 256.
     - minor
     - DC range stated as ±0.4 V differential, to be shown by a recorded run.
     - ``make dc_range`` (uc1 at 0.40 V, ss at 1.14 V and 125 C): 230 of 256,
       0.4 count under (1+u)/2 (doc/results/dc_range.txt)
     - run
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
     - A test that removes integrator 2's parameters (tests/test_model.tcl)
     - run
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
     - ``signoff/int1.toml`` (DRC, LVS, core_ota_gain on the extracted core);
       int1's extracted netlist in every bench of ``signoff/emmsd.toml`` that
       holds integrator 1, and in the model bench's block simulations
     - run

Review of the first circuit
---------------------------

The first circuit was reviewed in the same way, with runs of copies of its decks,
and a second review read the plan for the corners and the drawn core against the
sign-off rules before that work began. Rows 12 to 22 are their findings; rows 23
to 25 come from the crossed-corner runs.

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
       transistors. uc2 halved by ``set xtrtol=7`` (ngspice tightens trtol
       whenever an XSPICE device is present). The clock generator's delay nodes
       drive MOS capacitors, so they stay inside the rails and no longer switch
       within one step, and the records then run at chgtol 100 fC with a 100 ns
       maximum step after a finely stepped supply ramp.
     - Attempts and figures in the design notes ("A record took more than 5
       minutes"); ``record_cpu`` in signoff/pending
     - open (4.8 to 5.9 minutes a record)
   * - 14
     - ``ota1_dc`` reads 36.4 dB at ±0.343 V a side at ss, 1.14 V, 125 C (56.9 dB
       at rest), where the plan expected 40 to 46 dB, so integrator 1's leak
       changes by 20 dB over its swing.
     - major
     - Four resizings were tried (design notes, "Gain of 36 dB at the edge of
       the swing"). Those that reach 39.6 to 40.2 dB slow ``int1_step`` at ss,
       -40 C from 0.077 % to 0.098 % and 0.110 %, and the settling row binds,
       so the stack keeps its sizes. ``ota1_dc`` prints the gain against output
       (``av_db_p100`` to ``av_db_p750`` and ``av_db_m*``) at every corner.
     - ``ota1_dc`` at every corner; the model's own table. On the extracted
       core with integrator 1's 25 % higher bias it reads 34.5 dB at that corner.
     - open (gain at swing not raised)
   * - 15
     - The reference gates' charge injection lifts the floating bottom plate by
       80 mV when they open (PMOS twice the NMOS width).
     - minor
     - None. The top plate is open by then, and ``int1_gain`` reads 0.4992 at tt,
       a 0.16 % gain error that the OTA's finite gain alone explains
       (1/(A beta) = 0.2 % at 56.9 dB), so no injection error shows.
     - ``int1_gain`` at every corner and sample
     - accepted
   * - 16
     - VCMI comes from four rppd of 749 kΩ, 5.8 mm of 0.5 µm poly.
     - minor
     - None yet. The bias block is not drawn.
     - Area when the bias is drawn
     - open
   * - 17
     - The drawn int1's schematic held 16 cparasitic wire loads, which signoff's
       LVS refuses, so int1 could never match.
     - blocking
     - Wire loads left ota, int1_sc and int2_sc. Integrator 2 keeps its
       estimates in spice/integrator.spice; int1 has spice/int1.spice, of kit
       devices only, and takes its wiring from the extraction.
     - LVS of ``signoff/int1.toml``
     - run
   * - 18
     - A gain table over ±0.4 V misses integrator 1's 0.685 V peak at -6 dBFS,
       and nine more values printed as gain_db would each be judged by the 50 dB
       row.
     - major
     - ``ota1_dc`` prints its table from 0.1 to 0.75 V under ``av_db_*``; the
       model bench tabulates each integrator itself.
     - ``ota1_dc``; the model bench's ``ota1_dc`` and ``ota2_dc``
     - run
   * - 19
     - At 8 minutes a record, the records that the locked rows force cost about
       175 core-minutes, over 30 minutes on 8 cores and near 120 on 2.
     - major
     - 5 minutes a record at every corner; configurations side by side in
       ``.ci/run``; the block fault aimed at the DC row ``ota1_gain``.
     - CPU figures in the README
     - see row 13
   * - 20
     - core_ota_gain's bench may hold only int1, yet its OTA needs a bias
       current, VCMI and VCMO; listing the bias cell would fail for want of its
       layout.
     - major
     - ``int1_dc`` includes the bias schematic as bench circuitry on a supply of
       its own, not listed in ``signoff/int1.toml``.
     - ``signoff run signoff/int1.toml``
     - run
   * - 21
     - The controller's bench was to be fed by the model's stream, which a
       command bench cannot read.
     - major
     - The controller's bench makes its own streams of known count.
     - ``ctrl_sim`` (benches/ctrl_tb.sv): directed streams and 24 seeded random
       streams
     - run
   * - 22
     - Command benches do not drop a deck's own copy of a listed cell, and
       ngspice keeps a subcircuit's first definition.
     - major
     - int1 has a SPICE file of its own that no bench includes.
     - ``signoff/emmsd.toml`` lists int1 with its layout
     - run
   * - 23
     - No locked corner crosses ss with 1.32 V and -40 C, ff with 1.14 V and
       125 C, or a process with the opposite passives.
     - minor
     - Ten crossed cases in ``corners/crossed.toml``, outside ``signoff/``.
     - ``make crossed``, doc/results/crossed.txt
     - run
   * - 24
     - ``int1_step`` let its 20 ns print step cap the time step, so it read
       0.031 % at ss, -40 C where a 1 ns maximum step gives 0.077 %.
     - major
     - A 1 ns maximum step in ``int1_step``.
     - ``int1_settling`` at every corner
     - run
   * - 25
     - The OTA gain at ±0.343 V a side is 34.1 dB at ss, 1.14 V, 125 C with bcs
       passives and 34.6 dB at ff, 1.14 V, 125 C, under the locked worst.
     - minor
     - The model must take its gain table at the worst case.
     - ``make crossed``; the model at ss, 125 C with wcs passives, its worst
       locked case. The crossed cases were not run through the model
     - run

Review of the signed-off circuit
--------------------------------

The signed-off tree was reviewed with a clean-clone CI run, the model without
noise and copies of the use-case-1 deck. Rows 26 to 29 are the findings on CI's
cost (its section 3) and on the work planned after it (its items 5.1 to 5.3).
Row 30 came from model runs at the supply and temperature crossings that the
SNDR row left out.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 26
     - ``.ci/run`` on a clean clone took 55.6 minutes and 346.6 core-minutes on
       one 8-core machine of the project's kind and 189.7 core-minutes on
       another. On the 2 cores that the kind guarantees, the slower machine
       would need about three hours against CI's 120-minute limit. The 20
       offset records alone were a fifth of it, for a stretch row.
     - major
     - The offset row on integrator 1 alone, with its clock generator, bias,
       integrator 2's sampling network and a decision from the bench. Cheaper
       block decks for the model bench (OTA gain sweep, comparator offset
       search, settling run). Faults aimed at the cheapest row that sees them.
       The records' cost counted as device evaluations per cycle, and cut
       by looser tolerances with breakpoints where the comparator
       regenerates. A shorter ``int1_gain`` record.
     - ``.ci/run`` core-minutes against the old tree's on one machine
       (doc/results/ci_cost.rst)
     - open
   * - 27
     - Two thirds of 346.6 core-minutes is 231, at least 115 minutes on 2 cores
       before ``make test`` and the longest record, so CI would still overrun
       once the next blocks are drawn.
     - major
     - The aim is half of the old tree's core-minutes, measured on one machine,
       and a final CI run on 2 cores within 90 minutes.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone: 187.5 core-minutes
       and 99.5 minutes for a07d12c, within CI's limit but over both aims
     - open
   * - 28
     - A record budget in minutes, set on the faster machine, allows about 9
       minutes on the slower one, and a count of Newton iterations alone misses
       the devices that drawing adds.
     - major
     - A record's cost is stated as device evaluations per simulated cycle
       (Newton iterations times MOS devices), with half of the old tree's count
       as the target.
     - ``record_cpu`` in signoff/pending, 0.54 to 0.58 of the old count at
       reltol 2e-3 and trtol 40; the records print their Newton iterations
     - open
   * - 29
     - All three circuit faults patched cells/bias.sch. Once the bias is drawn,
       every bench simulates its extraction, no fault is caught and
       ``signoff/emmsd.toml`` cannot pass.
     - blocking
     - The faults moved to parts that stay simulated from source: a gate label
       in the clock generator (caught by ``int1_settling``), and the test mux's
       outputs and integrator 2's outputs crossed in the top level (caught by
       the model's agreement with the transistors).
     - the fault checks of ``signoff run signoff/emmsd.toml``
     - run
   * - 30
     - The SNDR row never ran tt or ff at 1.14 V and 125 C, where integrator 1's
       OTA has the least gain at swing.
     - minor
     - A locked row at both cases; the datasheet's minimum is its figure.
     - ``sndr_low_supply``: 70.5 dB at ff
     - run
