Design notes
============

Each entry is a failure met while the circuit was built or reworked: what was
seen, why, and what changed.

Integrator switched-capacitor cells
-----------------------------------

Charge-transfer gain read 0.7 % high
   *Symptom*: ``int1_gain`` fitted 0.5036 where Cs/Ci and the OTA gain give 0.4988.
   *Cause*: the state was read exactly at the DCLK edge, where the phase-2
   switches already kick the output by an amount that follows the coming step.
   *Fix*: the fit, the offset estimate and the settling bench read the state 100 ns
   ahead of the edge. The measurement tests carry a record with such a kick.

Top-plate switches are NMOS only
   *Symptom*: the plan gave int1_sc and int2_sc the ports P1EB and P2EB.
   *Cause*: the top plates sit at 0.24 to 0.40 V, where a PMOS never turns on.
   *Fix*: NMOS top-plate switches, and neither cell takes P1EB or P2EB.

Modulator benches
-----------------

Fixed pattern left the leak in the offset
   *Symptom*: integrator 1 alone with a fixed 1 1 0 0 pattern read -0.42 or
   -0.25 mV at tt, depending on the pattern's phase.
   *Cause*: after start-up the state walks about 90 mV off zero on average,
   and the leak (pole about 0.9995) takes 2 (1 - pole) times the mean state
   off the count, about 1 mV per volt. The modulator holds its mean state near
   zero (+4 mV).
   *Fix*: two 4-cycle windows either side of one repeated decision, which moves
   the state by 0.25 V, with the input interpolated to zero state. Moving the
   state up instead of down changed the result by 0.003 mV or less.

Phase wiring missing from the integrator-1 fixture
   *Symptom*: the leak-corrected offset at tt read -0.335 mV, against -0.487 mV
   from the modulator.
   *Cause*: emmsd puts 15 fF on each of the eight phase lines and the fixture
   had none. The slower edges change the switches' charge balance by 0.17 mV.
   *Fix*: the offset bench carries the eight capacitors and reads -0.502 mV.
   ``int1_gain`` and ``int1_step`` still run without them, and what they do to
   gain and settling was not checked.

Slow start of VCMI
   *Symptom*: the offset estimated every two cycles drifted from -0.51 to
   -0.45 mV over cycles 8 to 24 at tt, and was still settling at ff_hot.
   *Cause*: VCMI settles from 0.37 to 0.30 V over about 20 µs, and the
   summing-node common mode follows it.
   *Fix*: the first window started at edge 17. It now starts at edge 9, with
   the repeated decision at cycles 14 and 15, for a quarter fewer Newton
   iterations. At tt samples 1 to 5 move by -0.035 to +0.017 mV and stay
   within 0.04 mV of the modulator record, the nominal figures at tt, ss_cold
   and ff_hot move by -0.029, -0.017 and -0.028 mV, and the 20-sample sigma
   reads 0.98023 against 0.98269 mV.

Offset depends on reltol
   *Symptom*: at reltol 1e-4 sample 1 reads -0.396 mV on integrator 1 alone
   and -0.399 mV in the modulator, against -0.457 and -0.481 mV at 1e-3.
   *Cause*: the figure is a balance of a few fC a cycle, so both decks carry
   about the same 0.06 to 0.08 mV of integration error.
   *Fix*: none. Both stay at 1e-3, where the error is nearly the same in every
   sample.
   With chgtol at 100 fC and a 50 ns maximum step, the records' solver line,
   samples 1 to 5 at tt read -0.170, -0.003, -0.469, -0.992 and -0.642 mV
   against -0.457, 0.123, -0.796, -0.969 and -0.919 mV, so the offset bench
   keeps its own tolerances.

Integrator-1 gain broken in two samples at ss, -40 C
   *Symptom*: with integrator 1 first in the fixture's netlist order, so that
   the bias, the clock generator and the buffers drew other mismatch values,
   ``int1_gain`` at ss, 1.14 V, -40 C read 0.4872 in sample 10 and 0.4993 in
   sample 9, with fit residuals of 15.2 and 4.2 mV against 14 to 79 µV in the
   other samples and poles of 0.991 and 0.984 (CI run on a06ef7a). The row
   failed.
   *Cause*: not found. The transient itself is broken in those two draws, not
   the fit.
   *Fix*: none yet. The fixture is back in its first order, whose ten samples
   read 0.49987 to 0.50034 as before, and the offset deck places its own blocks
   after the test mux. The finding stays open in signoff/pending
   (``int1_gain_draws``).

Half-length gain record
   *Symptom*: a 9.29 µs ``int1_gain`` record (edges 5 to 10) read up to 8.8e-5
   from the 20 µs record (tt, 125 C, sample 2: 0.499331 against 0.499243),
   against a standard error of the fit of about 3e-5.
   *Cause*: at the default chgtol the fit's residual is an integration error
   of 20 to 45 µV a cycle that follows the state level. It stays when the
   decision edge moves or with reltol 1e-4 and trtol 70, and goes with chgtol
   1 fC or reltol 1e-4.
   *Fix*: the short record is kept. Against records at chgtol 1 fC, over the
   six nominal cases and eight mismatch samples, the 20 µs record is off by
   -4.8e-5 to +4.1e-5 (RMS 2.4e-5) and the short one by -6.1e-5 to +5.9e-5
   (RMS 3.8e-5), a hundredth of the row's margin, for 0.49 to 0.51 of the
   Newton iterations. At chgtol 1 fC five transitions match the long record to
   1.7e-5, but at 0.79 of its cost. The supplies ramp in 0.5 µs; a shorter
   ramp saves nothing. A tolerance set with ``option`` between ``stop`` and
   ``resume`` did not change the step count, so one tolerance holds for a
   whole run.
   The same short record for ``int2_gain`` (0.5 µs ramp, 9.29 µs) moved its
   gain by at most 3.8e-5 at the six nominal cases, but its pole at ff, -40 C
   from 0.999705 to 0.999922 (leak 295 against 78 ppm), so integrator 2's
   bench keeps its 20 µs record.

Common mode sets the skipped edges
   *Symptom*: the first fitted residuals of ``int1_gain`` read -50 to -125 µV.
   *Cause*: the summing-node common mode settles from 0.44 to 0.305 V over
   about 15 cycles, pumped through VCMI, which each phase kicks by 35 to 45 mV
   and which recovers with a time constant of about 1.7 µs. Ramping the
   references and input with the supply, or a faster supply ramp, leaves it.
   With the clock held for three periods after the ramp VCMI reached 0.39 V and
   the first fits were worse.
   *Fix*: none. The fit skips four edges, and the clock runs from the start.

Transient ran at 7 s per simulated microsecond
   *Symptom*: a 300-cycle record would have taken 36 minutes.
   *Cause*: a 2 ns print step capped the time step, and the tolerance of the
   block benches (reltol 1e-4) doubled the points at every clock edge.
   *Fix*: a 20 ns print step and, for the modulator records, reltol 1e-3.

A longer print step broke the power-up
   *Symptom*: with a 100 ns print step in place of 20 ns, both uc1 records at
   ss_cold stopped with NaN at 0.77 and 0.79 µs, while the supply still ramped.
   *Cause*: the print step also caps the time step. At 100 ns the solver crossed
   the ramp in steps of up to 100 ns, over which the first gates snap to the rising
   supply, and Newton failed there as it did at P1 before. The same tt record
   read 154 ones and 19.063 µA with both steps, in 342 s against 376 s.
   *Fix*: the modulator benches keep the 20 ns print step. The 9 % saved is not
   worth a record that may stop.
   *Later*: the records take a maximum step of 100 ns after power-up (the fourth
   argument of ``tran``) and keep the 20 ns print step, which saves 13 % of the
   Newton iterations (40 µs of uc1 at tt with chgtol at 100 fC: 18747 against
   21571). With a plain ramp one of the 24 records of ``make robust`` (tt,
   sample 1) stopped with NaN at 0.733 µs, as above. The supply ramp therefore
   has a corner every 20 ns: each corner is a breakpoint, so the steps stay
   under 20 ns while the gates turn on. That record then runs through, and so
   do all 24.
   *Later still*: in the whole CI run on e561fd9 the uc2 record at ff_hot,
   sample 2, stopped with "timestep too small" at 100.6 µs, with chgtol at
   100 fC and the 100 ns maximum step. With the 20 ns cap and the same chgtol
   both ff_hot samples ran through (count 128, ``signoff sim ... uc2 --corner
   ff_hot --samples 2``). The records are back on the 20 ns cap and the plain
   ramp, and keep chgtol at 100 fC.
   *Later*: with trtol 14 and a 100 ns maximum step, and a corner every 20 ns on
   the ramp, ``make robust`` stopped at tt (sample 3, 3.68 µs) and ss_cold
   (sample 7, 4.60 µs), both in the quiet part of a cycle while the bias and the
   integrators settled from power-up; with trtol 80 and the plain ramp one stopped
   at 1.48 µs. A 50 ns maximum step ran through the first 5 µs of all 24.

Settling figure followed the print step
   *Symptom*: ``int1_step`` read 0.031 % at ss, -40 C, and 0.077 % once the
   maximum step was 1 ns (0.5 ns gives the same).
   *Cause*: ``tran 20n`` lets the step grow to 20 ns on a settling tail with a
   time constant of about 25 ns.
   *Fix*: a 1 ns maximum step in ``int1_step``, which doubles its run time.

A stop condition on time moved the waveform
   *Symptom*: ``int1_step`` read 0.0060531 % at tt, -40 C, against 0.0060334 %,
   once the run paused with ``stop when time > 6u``.
   *Cause*: ngspice sets a transient breakpoint at the time of every stop
   condition whose first operand is ``time``. The breakpoint cuts the order and
   the step, which moves the waveform after it. A condition that starts with a
   number (``6u lt time``) crashes ngspice 45.
   *Fix*: every stop condition starts with a node (``stop when v(p2) gt
   v(halfref) when time gt 6u``). Pauses and ``resume`` then leave the figure
   the same to every printed digit.

Gain table followed the sweep's start
   *Symptom*: a 50 µV sweep over only the inputs that take the output to
   ±0.8 V read ``av_db_*`` up to 4e-4 dB apart from the full sweep, and the
   model's SNDR moved by -0.72 to +0.63 dB over the six cases.
   *Cause*: each DC point starts from the solution before it, so at reltol
   1e-4 the table carries solver noise in its last digits, and a single
   1e-4 dB change in it moves the model's SNDR by up to 0.64 dB. That is the
   scatter of the SNDR figure itself.
   *Fix*: the fine sweep starts at -200 mV after a ``reset`` and stops 1 mV
   past 0.8 V of output, so the table is that of the full sweep. Note that
   ``reset`` also clears the counters of ``rusage``.

uc2 ran twice as long as uc1
   *Symptom*: 350 time points a cycle in uc2 against 176 in uc1, from the
   first cycle, before the controller counted anything.
   *Cause*: ngspice drops trtol from 7 to 1 as soon as the circuit holds an
   XSPICE device; a lone d_pulldown added to uc1 did the same.
   *Fix*: ``set xtrtol=7`` in uc2 gives 181 points a cycle. At tt the count
   read 129 against 128 and the supply 19.063 µA against 19.066 µA.

A larger chgtol stopped uc2 at ff_hot
   *Symptom*: with chgtol at 50 fC, which cut uc1's Newton iterations by a
   third, the nominal uc2 record at ff_hot stopped with NaN 6 ns after a
   falling CLK edge.
   *Cause*: chgtol bounds the step's charge error absolutely, and the clock
   generator's gates hold a few fC. The step across the rise of P2 grew from
   170 to 450 ps, and the phase-2 delay chain switched within one step.
   *Fix*: the clock generator's delay nodes drive MOS capacitors and stay inside
   the rails (entry "Phase-2 delay chain switched within one step"), and the
   fixture sets chgtol to 100 fC (entry "A record took more than 5 minutes").

A record took more than 5 minutes
   *Symptom*: a 300-cycle uc1 or uc2 record took 6 to 8 minutes of one thread
   with a few runs beside it, against 5 at every corner. uc1 took 9.3, 8.8 and
   8.7 minutes at tt, ss_cold and ff_hot here, three records at a time beside
   two or three other runs.
   *Cause*: about 170 time points a cycle at 4.5 Newton iterations each, with 90 %
   of the time in the devices' load. The points gather in the 20 ns after each
   clock edge, where the default chgtol of 10 fC bounds the error of every
   few-fF gate of the clock generator and comparator absolutely, and the 20 ns
   print step caps the step between the edges.
   *Attempts*: each row adds its change to the rows above. The minutes are the
   user time of ``signoff sim signoff/emmsd.toml BENCH --corner C --samples 0``
   (ngspice and signoff's own set-up), three records at a time, with the
   machine's load average at their end. The iterations are those of the first
   40 µs of uc1 at tt, which do not depend on the load.

   .. list-table::
      :header-rows: 1

      * - Change
        - uc1, tt / ss_cold / ff_hot (min)
        - uc2, tt / ss_cold / ff_hot (min)
        - Load
        - Iterations
      * - none (46-transistor clock generator)
        - 9.3 / 8.8 / 8.7
        - not run
        - 5.5 to 6.0
        - 39695
      * - 1: delay capacitors in the clock generator, chgtol 50 fC
        - 5.1 / 5.5 / 5.5
        - 6.4 / 6.8 / 6.5
        - 7.5 to 8.1
        - 24871
      * - 2: 100 ns maximum step
        - 6.5 / 6.7 / 6.6
        - 7.3 / 7.4 / 7.4
        - 5.8 to 8.0
        - 22406
      * - 3: chgtol 100 fC
        - 5.1 / 4.9 / 4.8
        - 5.0 / 5.4 / 5.1
        - 3.4 to 4.1
        - 18747
      * - 4: a corner every 20 ns on the supply ramp (final)
        - 5.6 / 5.8 / 5.3
        - 5.5 / 5.9 / 5.5
        - 2.4 to 3.1
        - 19837

   The minutes move by a quarter with whatever else the host runs: the same
   40 µs deck took 30.6 and 46.0 s of user time at two moments, and attempt 2
   took longer than attempt 1 with fewer iterations. The corners of attempt 4
   add under 1 % of a record's iterations. Also tried and not kept:

   - clock edges shaped by tanh, without breakpoints: uc1 at ff_hot stopped
     at 11.2 µs with "timestep too small";
   - the count bits of uc2 held from the bridges until done: 0.3 % fewer
     iterations;
   - abstol of 100 pA or vntol of 10 µV: 3 % fewer each;
   - ``bypass``: no change, because the OSDI devices ignore it;
   - trtol of 10 and chgtol of 200 fC: 9 and 18 % fewer, not taken, because
     each loosens the truncation bound further, and at 200 fC no node of the
     clock generator or comparator keeps a relative bound.

   *Result*: with attempt 4 a record took 4.8 to 5.9 minutes of one thread,
   35 to 40 % less than before, so the budget was met at some corners and missed
   at others by the spread of the machine. Attempt 2 was then taken out again
   (entry "A longer print step broke the power-up"), which costs back about 13 %
   of the iterations, and the whole CI run gives the records' present times
   (README). The budget stays open (``record_cpu``). The figures move
   within a count, and the supply by the clock generator's own 0.2 to 0.5 µA:

   .. list-table::
      :header-rows: 1

      * - Record
        - tt
        - ss_cold
        - ff_hot
      * - uc1 before
        - 154 ones, 20.753 µA
        - 154, 13.271 µA
        - 153, 35.484 µA
      * - uc1 after
        - 153 ones, 21.008 µA
        - 153, 13.467 µA
        - 154, 35.999 µA
      * - uc2 after (128 at every corner in the last CI run)
        - 128, 21.043 µA
        - 129, 13.516 µA
        - 128, 36.038 µA
      * - offset before
        - -0.453 mV
        - -0.377 mV
        - -0.715 mV
      * - offset after
        - -0.480 mV
        - -0.382 mV
        - -0.697 mV

   The offset record keeps the default chgtol: at 100 fC its figure read
   -0.223, -0.219 and +0.096 mV, and with the old clock generator +0.682 mV at
   ff_hot, while the 100 ns step alone left it unchanged.

A record cost 530 Newton iterations a cycle
   *Symptom*: the nominal uc1 record at tt took 158,556 Newton iterations for
   its 299 cycles, 530 a cycle. Every iteration evaluates all 308 MOS devices of
   the record (296 in the IP and 12 in the bench's kit buffers, counted as the
   PSP instances in ngspice's ``listing e`` of the deck), so a cycle costs
   163,000 device evaluations on any machine. uc1, uc2 and robust now print
   ngspice's ``rusage`` counts (``Transient iterations``, accepted and rejected
   time points) after the transient, so every run.log carries them.
   Nominal records on a33099c, schematic with integrator 1 extracted:

   .. list-table::
      :header-rows: 1

      * - Record
        - tt
        - ss_cold
        - ff_hot
      * - uc1, iterations a cycle
        - 530.3
        - stopped at 112.3 µs (entry "Records ended in NaN as phase 1 started")
        - 498.3
      * - uc2, iterations a cycle
        - 546.0
        - 555.7
        - 526.0
      * - uc1 figures
        - 154 ones, 21.005 µA
        - none
        - 154 ones, 35.999 µA
      * - uc2 figures
        - count 129, 21.039 µA
        - count 128, 13.462 µA
        - count 128, 36.133 µA

   *Cause*: a cycle holds about 107 accepted and 17 rejected time points at 4.3
   iterations each. Some 44 points sit on the 20 ns step cap between the edges
   and converge in 2 iterations. The other 60 to 65 points fall in the 50 ns
   after each clock edge and take about 5.5 iterations with the rejected
   ones.
   Each breakpoint of the clock cuts the step to a tenth and the order to one.
   *Attempts*: each row stands alone against the tree. Iterations a cycle are
   those of 10 to 30 µs of the nominal uc1 deck, where the whole records give the
   same figure (530, 543 and 503), except in the last row, which gives whole
   records. Stuck cycles are those of the entry "The comparator stayed at its
   balance point", in 58 cycles from 3 to 60 µs.

   .. list-table::
      :header-rows: 1

      * - Change
        - Iterations a cycle, tt / ss_cold / ff_hot
        - Figures
        - ``make robust``
      * - none
        - 530 / 543 / 503
        - stuck cycles 0 / 2 / 1
        - 24 of 24 (doc/results)
      * - 1: reltol 2e-3 and trtol 20
        - 367 / 384 / 338
        - not run
        - not run
      * - 2: as 1, 100 ns maximum step, supply ramp with a corner every 20 ns
        - 294 / stopped at 4.68 µs / 272
        - not run
        - not run
      * - 3: as 1 with trtol 40 and a 50 ns maximum step
        - 276 / 279 / 244
        - ff_hot averaged 47 to 51 µA in 7 of 19 windows of 2 µs, against 36 µA
        - not run
      * - 4: corners in the clock at 10, 14, 18 and 22 ns, tolerances of the tree
        - 7 to 8 % more over 0 to 60 µs
        - stuck cycles 0 / 0 / 0
        - not run
      * - 5: trtol 80, 100 ns maximum step, clock corners at 10, 14 and 18 ns
        - 285 / 303 / 263
        - stuck cycles 0 / 0 / 0
        - 22 of 24 (tt sample 2 at 42.98 µs, ss_cold sample 3 at 1.48 µs)
      * - 6: as 5 with trtol 14 and the supply ramp of row 2
        - 383 / 393 / 362
        - stuck cycles 0 / 0 / 0
        - 22 of 24 (tt sample 3 at 3.68 µs, ss_cold sample 7 at 4.60 µs)
      * - 7: as 6 with a 50 ns maximum step
        - whole records: uc1 400 / 411 / 378, uc2 415 / 420 / 386
        - uc1 154, 154, 154 ones at 21.024, 13.490, 36.075 µA; uc2 127, 128, 128
          at 21.022, 13.498, 36.094 µA
        - 23 of 24 (ff_hot sample 6 at 48.84 µs)
      * - 8: as 3 (xtrtol 40 in uc2) with clock corners at 10 and 16 ns, uc1
          cut to 285 µs and uc2 to 292 µs
        - whole records, CI's samples 1 and 2: uc1 283 / 300 / 281, uc2
          300 / 311 / 293
        - uc1 153 and 154, 153 and 153, 153 and 153 ones at 21.217 and 21.084,
          13.571 and 13.490, 36.313 and 36.167 µA; uc2 127 and 128, 128 and 128,
          128 and 128 at 21.224 and 21.099, 13.578 and 13.495, 36.325 and
          36.179 µA
        - 24 of 24

   Also tried and not kept, over 0 to 30 µs at tt unless said:

   - a 50 ns maximum step alone: 11 to 13 % fewer iterations at the three
     corners;
   - reltol 2e-3 alone: 20 to 21 % fewer at the three corners;
   - trtol 10 and 20 alone: 10 and 25 % fewer;
   - chgtol 1 pF: 28 % fewer, and the supply over 10 to 30 µs read 21.99 µA
     against 21.02 µA;
   - abstol of 100 pA with vntol of 10 µV on top of row 1: 4 to 5 % fewer;
   - maxord 3, itl4 of 3 or 30 and minbreak 3 ns: the same run;
   - clock edges shaped by tanh of a sine, without breakpoints: 37 % more at tt,
     and ss_cold stopped at 20.5 µs.

   The looser truncation bounds let the clock generator's delay nodes change by
   the whole supply in one step (up to 1.3 V at trtol 20 and above, against 0.58
   to 0.84 V on the tree), which is how the stop of row 5 at tt began (entry
   "Records ended in NaN as phase 1 started"). A 100 ns maximum step stopped
   records while the bias and the integrators still settled from power-up
   (entry "A longer print step broke the power-up"). Row 7 cuts a record's
   iterations by 24 to 27 %, reads the same ones in uc1 at tt and ff_hot and
   the same count in uc2 at ss_cold and ff_hot, and moves the supply by 0.02 to
   0.08 µA and uc2's count at tt from 129 to 127. On one core of this machine
   (8 cores, Intel(R) Xeon(R) Processor @ 2.00GHz (KVM)) the 64-cycle robust deck at
   tt, nominal, took a median of 115.6 core-seconds (1.93 core-minutes, 116 s
   wall) with row 7 against 139.4 (2.32 core-minutes, 140 s wall) on the tree,
   three whole-process runs of each taken in turn, ratio 0.74 to 0.86, for
   26,491 against 33,755 iterations.
   *Result*: row 8 is kept. Rows 5 to 7 each stopped one or two of the 24
   records of ``make robust``; row 8 stopped none, and no record of CI's
   samples stopped. Row 3 alone, without the clock corners, also completed 24
   of 24, but its ff_hot records read 36.2 to 40.9 µA against 34.9 to 36.8 µA,
   the balance point of the entry below. With four corners (10, 14, 18 and
   22 ns) the records read the same as with two, for 9 % more iterations in
   20 µs at tt. On CI's samples 1 and 2 (tree a06ef7a, 8 cores, Intel(R)
   Xeon(R) Processor @ 2.00GHz (KVM)) row 8 reads the same count, or one
   apart, in every record, and the supply within 0.1 µA:

   .. list-table::
      :header-rows: 1

      * - Record
        - Iterations a cycle, tree
        - Iterations a cycle, row 8
        - Device evaluations a cycle, row 8
      * - uc1 tt / ss_cold / ff_hot
        - 527 / 557 / 491
        - 283 / 300 / 281 (0.54 / 0.54 / 0.57)
        - 87,300 / 92,500 / 86,600
      * - uc2 tt / ss_cold / ff_hot
        - 543 / 576 / 507
        - 300 / 311 / 293 (0.55 / 0.54 / 0.58)
        - 92,600 / 95,900 / 90,200

   Without mismatch, row 8 reads 154, 154 and 153 ones in uc1 (21.082, 13.493
   and 36.109 µA) and a count of 128 in uc2 at ss_cold and ff_hot. The nominal
   uc1 record at ss_cold, which stopped on the tree, now completes, and the
   nominal uc2 record at tt, which completed on the tree, stops at 69.34 µs,
   7.8 ns after the 72nd rising CLK edge, as the comparator decides. One
   nominal record of six stops either way (entry "Records ended in NaN as
   phase 1 started").
   That is 0.54 to 0.58 of the tree's cost a cycle, and 0.52 to 0.56 of a whole
   record, since the records now end with their windows. Half is not reached
   (``record_cpu``). Further steps each cost accuracy or robustness: reltol
   3e-3 with trtol 80 stopped at 1.96 µs in the power-up, a 100 ns step stopped
   records there before (rows 2 and 5), and vntol and abstol save 3 %.

Comparator output chain with node capacitors
   *Symptom*: under the tolerances of row 3 of the entry above, records stop
   in the comparator's output chain, as the nominal uc1 record at ss_cold does
   on the tree (entry "Records ended in NaN as phase 1 started").
   *Attempt*: a scratch netlist with 1 µm long devices in the set and reset
   inverters, the latch's set and reset devices and the output inverters, and
   24 fF of cap_cmim on SET, RESET, LATQ, LATQB, Q, QB and DOUT, so that no
   stage's gain would cascade within one Newton step. ``make robust`` with row
   3's tolerances completed 23 of 24 (ss_cold sample 8 stopped at 24.43 µs,
   14.7 ns after a rising CLK edge), against 24 of 24 on the tree, and the
   supply read up to 1.8 µA higher at tt.
   *Result*: not kept. The condition is not found yet.

The comparator stayed at its balance point
   *Symptom*: some cycles drew 20 to 40 pC more from VDD than their neighbours. In
   the nominal uc1 deck 0, 2 and 1 of 58 cycles at tt, ss_cold and ff_hot kept
   SETB and RESETB both above 0.25 V 150 ns into phase 1; at trtol 40 two cycles
   at ff_hot averaged 64.8 and 74.4 µA against 36.1 µA.
   *Cause*: in cycle 20 at ss_cold the comparator's input was +1.4 mV. As the
   drains fell the step grew to 1.3 and then 2.6 ns, SETB and RESETB swapped
   places from one step to the next (0.687 and 0.614 V, then 0.482 and 0.586 V)
   and came to rest at 0.512 V each for the rest of phase 1, where both of the
   StrongARM's output inverters conduct. Gear integration damps a growing mode
   once the step is a few times its time constant, about 1 ns here, and the
   truncation bound cannot see a regeneration that starts from microvolts. The
   latch still took a side, so every cycle gives a bit, but over those 58 cycles
   the supply read 0.16 µA more at ss_cold and 0.50 µA more at ff_hot than with
   the fix below.
   *Fix, not yet taken*: three or four flat corners in the clock waveform 10 to
   22 ns after its rising edge hold the step under 2 ns there, and no cycle stays
   at the balance point in the same 58 cycles, for 7 to 8 % more iterations
   (row 4 above). Alone the corners have not been through ``make robust``.

Operating point failed at -40 C
   *Symptom*: "Transient op failed, timestep too small" with trouble at the clock
   pin.
   *Cause*: the switched loop has no well-defined DC solution at every corner.
   *Fix*: the supplies ramp from zero over 2 µs and every transient starts with
   ``uic``, as the chip powers up.

Timestep too small on the reference pins
   *Symptom*: uc1 and uc2 stopped at random cycles with trouble at VREFP, and with
   trapezoidal integration also at CLK.
   *Cause*: a pin behind 1 kΩ with only junction capacitance is a 10 ps node, and
   trapezoidal integration rings on such stiff nodes and on the floating plates.
   *Fix*: the benches model each driven pin with 1 pF of pad and ESD capacitance,
   and every bench stays on gear integration.

Records ended in NaN as phase 1 started
   *Symptom*: uc1, uc2 and offset records stopped with "timestep too small", 6 to 9 ns
   after a rising CLK edge, as P1 rose and the comparator fired. With
   ``set ngdebug`` every node was NaN at every step size down to 2.5e-20 s.
   ``make robust`` (eight seeded 64-cycle uc1 records at each corner) completed
   9 of 24 records on the first circuit.
   *Cause*: the step accepted before a stop was 0.5 to 1.4 ns long, and the next one
   was rejected and retried over a thousand times. The retries do not start from the
   last accepted point: ngspice's OSDI load hands the kit's MOS models the solver's
   last iterate, and a rejected step leaves the failed iterate there. The PSP model
   has no voltage limiting, and with its gate current on it returns NaN far outside
   the rails (one NMOS with 1 kV on the drain and -1 kV on the bulk gives NaN, and a
   finite current with the gate current off). From then on every retry starts from
   NaN. The last accepted point itself is clean: every MOS biased alone at its
   terminal voltages there, and driven alone along its recorded waveforms, gives
   finite currents. The NaN came from the comparator. With the gate current off in
   its devices alone (a diagnostic copy of the kit) ``make robust`` completed 24 of
   24, and in the comparator bench a stop went away when it was off in the tail
   device alone. We read it as follows. The StrongARM's tail, drain and output nodes
   held only a few fF of junction capacitance, and the tail device switched tens of
   µA into them as P1 rose, so a Newton iterate over a nanosecond step threw them
   far outside the rails. The tail node also floats through the reset phase.
   *Tried*: on the first circuit, trapezoidal and backward-Euler integration,
   current tolerances of 0.1 and 1 nA, 1 TΩ shunts on every node and the KLU
   solver only moved the stops; KLU stays in the modulator fixture. Then three
   changes to the comparator that were not kept. A latch of weak cross-coupled inverters
   with NMOS set and reset in place of the NOR latch removed the state flip seen in
   the last accepted step of some stops, but 150 µs records still stopped at tt
   (92.8 µs) and ss_cold (27.4 µs). The same latch with the tail precharged high
   stopped at 2.0 µs (tt) and 14.7 µs (ss_cold), and on the new clock generator it
   stopped in one of eight tt records. 24 fF on the StrongARM outputs alone gave 19
   of 24 in ``make robust``.
   *Fix*: every StrongARM node carries tens of fF of cap_cmim (54 fF on the tail,
   24 fF on each drain and output), the tail device is 0.5/1 µm so that it passes a
   few µA, the cross-coupled pairs are 0.5 µm long, and the set-reset latch is the
   weak-keeper latch above. The decision at 0.25 mV takes 9 to 12 ns (comparator
   bench), far inside the 470 ns before P2P and P2N need it, and ``make robust``
   completes 24 of 24 together with the new clock generator (doc/results).
   *Later*: on a33099c the nominal uc1 record at ss_cold stops at 112.317 µs, 12 ns
   after a rising CLK edge. In the last accepted step, 1.09 ns long, SETB fell from
   0.875 to 0.511 V, and SET (0 to 0.75 V), LATQB (1.14 to 0.49 V), Q (0 to
   0.71 V), the clock generator's DB (1.14 to 0.08 V) and DOUT switched part way
   within it. A record of ``make robust`` at ff_hot (sample 6, row 7 of the entry
   "A record cost 530 Newton iterations a cycle") stopped the same way at
   48.837 µs, with LATQ pushed to -0.13 V. On the tree these nodes change by the
   whole supply in one step at every corner. 24 fF of cap_cmim on SET, RESET, LATQ
   and LATQB (a scratch copy of the netlist) lowered SET's largest step from 1.13
   to 1.27 V to 0.81 to 1.10 V, and Q still moved by 1.12 to 1.30 V, so that much
   does not hold the chain. The output chain stays open.
   At reltol 2e-3 and trtol 40 (entry "A record cost 530 Newton iterations a
   cycle", row 8) the nominal uc2 record at tt stops at 69.3435 µs, 7.6 ns
   after a rising CLK edge. After the breakpoint at the end of the clock's rise
   the step doubled to 2.25 ns, and within that one step ENABLE1 rose from 0.36
   to 0.74 V, DELAY1B fell from 1.17 to 0.17 V, DELAY1 and P1 rose to 1.1 V, and
   the comparator's tail fell from 0.54 to 0.22 V as it began to evaluate. At
   chgtol 100 fC no node of the clock generator or comparator, the delay
   capacitors included, bounds the step. The reproducer is that record (the
   deck of ``signoff sim signoff/emmsd.toml uc2 --corner tt --samples 0``).
   Sine records stop sooner at these tolerances. A -6 dBFS, 1 kHz sine through
   the whole modulator (the nominal uc1 deck with a sine input, 3136 cycles)
   stopped after 1604 cycles at tt, 27 C (3.9 ns after a rising CLK edge),
   618 cycles at ss, 1.14 V, 125 C and 712 cycles at ss, 1.14 V, -40 C (12.4
   and 12.5 ns after one). At the tree's tolerances the same records ran 3066
   and 1675 cycles at tt and ss, 125 C, and through at ss, -40 C (review of
   the signed-off circuit, section 2). The condition is the same, and it is
   the circuit's to remove: a record at any tolerance meets it sooner or later.

Comparisons in ngspice control blocks
   *Symptom*: uc2 printed a count of 0 and left files named ``half`` behind.
   *Cause*: ``>`` in a control line is output redirection.
   *Fix*: ``gt``.

OTA
---

Wide PMOS fingers raised the threshold
   *Symptom*: PMOS thresholds moved from 0.35 V to 0.43 to 0.50 V on wide devices.
   *Cause*: the model behaves differently for finger widths above about 16 µm.
   *Fix*: fingers of 6 µm or less through ``ng``.

Gain of 52 dB at 125 C
   *Symptom*: the gain stayed low even with 8 µm long sinks.
   *Cause*: drain-induced output conductance of the NMOS at 0.12 V of Vds, nearly
   independent of L.
   *Fix*: the folding node raised to about 0.2 V at 125 C and a 3 µm NMOS cascode.

Outputs stuck low at power-up
   *Symptom*: both outputs sat near ground after the supply ramp.
   *Cause*: the PMOS cascode bias came from the CMFB sense current, which is zero
   while the outputs are low.
   *Fix*: the PMOS cascode bias has a leg of its own.

Output common mode jumped at full swing
   *Symptom*: 80 to 240 mV of common-mode shift at half to full swing.
   *Cause*: undegenerated CMFB pairs saturate at about ±0.1 V.
   *Fix*: pairs degenerated by long NMOS resistors, and a replica that sets the
   nominal top current so the CMFB only trims it.

CMFB phase margin of 7 to 40 degrees in integrator 2
   *Symptom*: the common-mode loop rang in integrator 2's network.
   *Cause*: the top-current node pole near 5 MHz, and the gate capacitance of the
   degeneration devices raising the CMFB gain at high frequency.
   *Fix*: fewer CMFB microamps, a replica at 2.75 times, and narrow degeneration
   devices.

Gain of 36 dB at the edge of the swing
   *Symptom*: ``ota1_dc`` reads 36.4 dB at ±0.343 V a side at ss, 1.14 V, 125 C,
   against 56.9 dB at rest (schematic).
   *Cause*: at that swing both cascodes sit in triode (PMOS 56 mV, NMOS 71 mV
   of Vds) while the bottom devices keep 0.12 to 0.2 V, and the output common
   mode stands 48 mV high, so the PMOS side has 0.18 V for two devices. The
   CMFB pairs cannot sense an output down at 0.23 V, so that shift stays.
   *Attempts* (``ota1_dc`` and ``int1_step`` at ss, schematic):

   - cascode biases forced from the bench: 37.8 dB at most, and the rest gain
     falls once the NMOS cascode bias drops;
   - PMOS top and cascode twice as wide: 39.6 dB, but ``int1_step`` then reads
     0.098 % at ss, -40 C against 0.076 %, because the PMOS cascode pole moves
     down with the wider devices;
   - PMOS four times and NMOS cascode twice as wide with a 0.45 µm bias diode:
     40.2 dB and 0.110 %, which misses the 0.1 % settling row;
   - four times wider PMOS, 4 µm sinks and VCMO 50 mV lower: 45 dB, with
     54 dB at rest and a 140 mV common-mode error at -40 C.

   *Fix*: none in the circuit. Settling is a binding row and the swing gain is
   not, so the output stack keeps its sizes. ``ota1_dc`` prints the gain
   against differential output from 0.1 to 0.75 V (``av_db_p*``, ``av_db_m*``)
   at every corner, and the model takes its own table from integrator 1.

Common-mode loop cannot be broken at the ports
   *Symptom*: no port reaches the CMFB loop for a loop-gain measurement.
   *Cause*: the sense gates sit on OUTP and OUTN inside the cell.
   *Fix*: a 5 kΩ rppd in series with each sense gate, across which ``ota_loop``
   injects its test current (Tian's method).

Bias
----

No room for a cascode on the reference diode
   *Symptom*: the output current fell, with the reference drain at 40 to 100 mV.
   *Cause*: the diode's Vgs in weak inversion is only 0.15 to 0.29 V.
   *Fix*: no cascode on the reference; the output cascodes are biased from stacked
   diodes at matched current densities.

Output mirror ratio moved from 1.71 to 2.08
   *Symptom*: IB did not track the core over corners.
   *Cause*: the sink drains sat at 0.09 to 0.19 V against 0.15 to 0.29 V on the
   reference.
   *Fix*: the stacked diodes put the sink drains at the reference's Vgs.

Start-up pull-up drew 0.29 µA
   *Symptom*: static current in the start-up branch once the core ran.
   *Cause*: its PMOS had the full supply on its gate.
   *Fix*: the gate sits at VCMO, about 30 nA.

The supply ramp starts the core without the start-up circuit
   *Symptom*: ``start_ratio`` stayed at 1.000 with the start-up device removed.
   *Cause*: the ramp couples into the PMOS mirror and starts the core.
   *Fix*: the bench adds ``held_start_ratio``, a run whose core is held at zero
   through the ramp and released at 12 µs. It falls to 8e-5 without the start-up
   device at -40 C (at 27 C and 125 C leakage starts the core anyway).

Integrator 1 still slewing 400 ns into phase 2
   *Symptom*: on int1's extracted netlist ``int1_step`` read 0.209 % at ss,
   -40 C (row: 0.1 %), against 0.074 % on the schematic with no wiring.
   *Cause*: at that corner the PTAT bias gives the OTA its least current, and
   the output slews for about 250 ns after the summing node's kick at the
   start of phase 2. The extracted cap_cmim units alone (2.2 fF top plate and
   3.9 fF bottom plate to substrate, 1.5 fF between the plates) lift the
   figure to 0.108 % with no wiring at all, so the layout cannot close it.
   *Fix*: IB1 has a third, half-width output unit (MO1C), so integrator 1's OTA
   runs 25 % more current. ``int1_step`` reads 0.025 % at ss, -40 C on the
   extracted core. Integrator 2 keeps IB2.

Comparator and clock generator
------------------------------

Comparator hysteresis of 7 mV
   *Symptom*: with no mismatch the threshold moved with the stored bit.
   *Cause*: a NAND latch straight on the StrongARM outputs loads them unequally.
   *Fix*: inverters between the StrongARM and the set-reset latch; ±0.5 mV remains.

Clock generator operating point at ss, -40 C
   *Symptom*: gmin and source stepping failed.
   *Cause*: the cross-coupled enable loop with long high-gain chains.
   *Fix*: a ``.nodeset`` on the two gap nodes inside the cell.

Unequal early leads
   *Symptom*: phase 2's lead was 0.7 ns longer than phase 1's.
   *Cause*: the delayed phase-2 node drove 3.6 times the gate load.
   *Fix*: a late NAND with predrivers, so each delayed node drives one gate.

Clock generator cost a third of the modulator's CPU
   *Symptom*: a 300-cycle uc1 record at tt took 14 to 18 minutes, and most time
   points of each cycle fell in the few nanoseconds around the two clock edges.
   *Cause*: the clock generator held 86 transistors and four rppd and cap_cmim
   delay lines, a third of the modulator's devices, and its chains switched at
   every edge.
   *Fix*: a cell of 46 transistors and no passives. Each enable passes its clock
   through a long PMOS gated by the other phase's last line (P1 or P2), which sets
   the gap and leaves no node between two off devices. The operating point then
   converges at ss, -40 C without a ``.nodeset``, where a version with series NOR
   and NAND stacks failed with NaN on every node. The selected gated complement
   line is pulled low through P2B, and the other one is held high. The
   ``.nodeset`` and the late NAND of the two entries above went with the old
   cell.
   *Result*: the clockgen bench at tt takes 14 to 18 s against 30 to 37 s. The
   first 35 µs of the uc1 deck at tt take 50 s of CPU against 71 to 73 s for the
   old cell, at 165 and 160 time points a cycle. With the comparator of the
   entry on NaN stops, ``make uc1`` runs its 299 cycles in 6.3 minutes, still
   above the 5-minute budget.

Early lead from the line drivers spread 2.8 times
   *Symptom*: with the late lines chained from the early ones, the lead ran from
   0.87 ns at ff, 1.32 V, -40 C to 2.70 ns at ss, 1.14 V, 125 C, wider than the
   1 to 3 ns window.
   *Cause*: every stage of that chain drives a 100 fF line, whose estimate moves by
   ±10 % with the capacitor corner on top of the 2.3 times spread of the devices.
   *Fix*: two skewed inverters per phase, loaded by gates only, set the lead, and
   the early and late drivers are equal. Only their turn-off edges are slow, so
   the late lines turn on with the early ones. ``make overlap`` gives a lead of
   1.10 to 2.69 ns and a gap of 2.43 to 12.39 ns.

Phase-2 delay chain switched within one step
   *Symptom*: with chgtol at 50 fC the nominal uc2 record at ff_hot stopped with
   NaN at 298.346 µs, 6 ns after a falling CLK edge. Rerun on the tree of that
   trial (41e9f3b, integrator 1 still a schematic), it stops at the same instant,
   while on the tree before this fix (extracted int1, old cell, chgtol at
   50 fC) the same record ran through with a count of 128.
   In the last accepted step, 0.51 ns long, DELAY2 rose from -0.05 to 0.75 V and
   P2 from 0 to 1.03 V, after DELAY2B had been pushed to 1.41 V while ENABLE2
   crept up.
   *Cause*: each delay node held 5 to 10 fF, mostly the gate of the next stage's
   long device, and the channel of each long device coupled its input edge into
   the node that it drove. In 40 µs of uc1 at ff_hot with chgtol at 50 fC
   (extracted int1, schematic clock generator), DELAY2B swung from -124 to
   1401 mV and DELAY1B went down to -218 mV. Such a node holds less charge than
   chgtol, so the step control let the chain switch within one step while only
   the slow ENABLE2 moved: DELAY2 changed by up to 1.18 V in one step. Newton
   then solves nodes of a few fF over half a nanosecond, and one iterate far
   outside the rails is enough for the kit's PSP model to return NaN (entry
   "Records ended in NaN as phase 1 started").
   *Tried* (clockgen bench at ff, 1.32 V, -40 C and ss, 1.14 V, 125 C):

   - the long devices moved off the inputs as always-on series devices: the
     delay nodes lost their load and a minimum device's overlap alone kicked
     them to -350 mV, and with the load restored the enables had to be slowed
     until ENABLE2 dipped to -208 mV;
   - cap_cmim of 14 to 54 fF on the four delay nodes with shorter devices:
     inside the rails within 12 mV, but the lead at ss, 125 C was 3.0 to 3.4
     times that at ff, -40 C (0.96 to 3.25 ns with 24 fF), because the
     capacitor corner then slows the delay nodes at ss as well.

   *Fix*: each delay inverter drives a MOS capacitor tied to its rail, 2 by
   2.3 µm and about 50 fF in the state that the node holds: PMOS on DELAY1B and
   DELAY2B, NMOS on DELAY1 and DELAY2. Minimum devices make the slow edges and
   wide ones the fast edges, and the pull-down of each B node is 1.2/0.8 µm so
   that its gate still loads the enable and sets the gap. No switching gate
   couples into a delay node any longer. The cell has 50 transistors.
   *Result*: in the same uc1 run DELAY2B stays between -13 and 1357 mV and
   DELAY1B between -7 and 1328 mV, and DELAY2 changes by 0.57 V at most in one
   step. At the final chgtol of 100 fC the figures are -12 to 1360 mV, -1 to
   1325 mV and 0.80 V, against -122 to 1397 mV, -205 to 1397 mV and 1.26 V with
   the old cell. ``make overlap`` reads a gap of 2.27 to 12.61 ns and a lead of
   1.11 to 2.40 ns (before: 2.43 to 12.39 and 1.10 to 2.69 ns), and the cell
   draws 1.39 µA at tt against 1.15 µA. The clockgen bench at the three corners
   (schematic):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Gap, before (ns)
        - Gap, after (ns)
        - Lead, before (ns)
        - Lead, after (ns)
      * - tt
        - 3.76 to 8.09
        - 3.43 to 8.27
        - 1.59 to 1.73
        - 1.57 to 1.67
      * - ss_cold
        - 4.35 to 9.52
        - 3.86 to 10.51
        - 1.44 to 1.78
        - 1.85 to 2.12
      * - ff_hot
        - 3.03 to 7.46
        - 3.31 to 6.89
        - 1.86 to 2.05
        - 1.30 to 1.46

   The stopping uc2 record of the old tree runs through with the new cell
   (count 128), which on a chaotic trajectory shows little by itself. P2B and P2
   still move by about 1 V within one step.

Drawn core
----------

Settling of int1 on its extracted netlist
   *Symptom*: 0.708 % at ss, -40 C in ``int1_step``, against 0.074 % on the
   schematic, and a charge-transfer gain of 0.5053 at tt (row: 0.505 at most).
   *Cause*: full-width metal3 tracks, every riser left of the rows and each
   array gap brought down to a bus across the whole array, so OUTP and OUTN
   coupled 44 fF and the bottom-plate lines ran beside the summing nodes
   (Cs 14 fF high).
   *Fix*: each track covers only its terminals and riser, the eight plate,
   output and summing-node nets keep a free line from each other, the CMFB
   pairs sit with their tails and the output cascodes in the switch row, and
   two cap columns share one routing gap. Outputs carry 62 and 63 fF, summing
   nodes 73 fF each, and the gain is 0.4995 to 0.5000. The settling that this
   left (0.209 %) needed the bias change above.

Planted OTA fault no longer caught
   *Symptom*: signoff's fault check found that no item of ``ota1_gain`` failed
   with a 3 µm cascode bias diode patched into cells/ota.sch.
   *Cause*: once int1 had its layout key, ``ota1_dc`` simulated the extracted
   core, which the schematic patch does not reach (LVS would refuse it).
   *Fix*: the block fault is planted in the bias schematic, which ``ota1_dc``
   still runs: a 40 µm IB1 unit, caught at ss, 125 C (42.3 dB).

Planted faults in a block about to be drawn
   *Symptom*: all three circuit faults patched cells/bias.sch. Once the bias
   is drawn, every bench simulates its extraction, the patch reaches no
   simulation, and no fault would be caught.
   *Cause*: after int1 was drawn the block faults moved to the bias, the one
   schematic that ``ota1_dc``, ``int1_step`` and the model bench still ran.
   *Fix*: each fault now sits in a part that stays simulated from source once
   integrator 2, the comparator and the bias are drawn, and is aimed at the
   cheapest row that sees it. A label slip at the gate of the clock
   generator's P2PB precharge device (M33 on DELAY2B) loses the VREFP step
   and is caught by ``int1_settling`` (0.39 % at ss, -40 C). The test mux's
   outputs crossed in the top level (103 ones of 256 at tt) and integrator 2's
   outputs crossed at the comparator (256 of 256) are caught by the model's
   agreement, which one run at typical checks. Two slips were tried and
   dropped, because no cheap row saw them: every metal3 track of int1 drawn
   across its whole channel (``int1_step`` 0.072 % at ss, -40 C against
   0.026 %), and the common-mode switch of the test mux turned on in normal
   operation (153 ones at tt, as without it).

Metal3 minimum area
   *Symptom*: KLayout M3.d, 7 shapes under 0.144 µm².
   *Cause*: once tracks were cut to their terminals, a net whose one terminal
   and riser shared an x got a via-sized track.
   *Fix*: tracks are at least 0.3 µm long.

Twelve capacitors found as four
   *Symptom*: LVS "cap_cmim: 12 in the layout, 4 in the schematic".
   *Cause*: rectangles drawn right to left kept reversed corners, and the
   bottom-plate stub stopped 0.2 µm short of its via.
   *Fix*: ``rect`` orders its corners, and the stub runs past its line.

Gain pushed low by a shielded bottom plate
   *Symptom*: gain 0.4973 at ff_hot.
   *Cause*: with VSS between each bottom plate and its top plate, Cs gained
   less wiring capacitance than Ci.
   *Fix*: the bottom-plate line runs beside its top plate (about 3 fF more Cs).
   A VSS line between the output and summing-node lines made settling worse
   (0.210 to 0.220 %), because that coupling sits across Ci and raises the
   feedback factor, so it was left out.

Vias refused, parts missing and rppd not seen
   *Symptom*: "Via1 width must be at least 0.2um", then 30 of 56 parts missing
   ("Can't place a cell on an exact copy of itself"), then no resistor in LVS.
   *Cause*: the kit's via procedures read the box in internal units; identical
   parts generated at one spot are refused; Magic's GDS has no EXTBlock on rppd.
   *Fix*: internal units around the vias, each part generated at its own spot
   and then moved, and ``layout/extblock.py`` adds EXTBlock over each rppd.

Wells and gate metal at the row ends
   *Symptom*: DRC NW.b (3) and M1.b (4, at the 0.15 µm degeneration devices).
   *Cause*: the row's n-well stopped below the taller parts' own wells, and
   ``conn_gates`` on single-finger parts ran gate metal1 0.145 µm from the
   contacts.
   *Fix*: the row well reaches the highest part, and ``conn_gates`` is passed
   to multi-finger parts only.

Model
-----

Noise of the summing node read four times too high
   *Symptom*: a closed-loop ``.noise`` of integrator 1 in phase 2, held at its
   operating point by 1 GOhm from each output to its summing node, gave 74 µV
   at the output from 15 Hz to 4 kHz. Half of it came from the two top-plate
   switches, through their junction and gate currents.
   *Cause*: a current into the summing node sees 1 GOhm at low frequency in
   that bench, where in the running circuit the switched Cs is about 1.3 MOhm.
   *Fix*: the OTA's noise is taken in open loop, in the ``ota1_dc`` and
   ``ota2_dc`` arrangement at the input that balances the output (25 µV in
   band at tt, 125 C), and the sampled noise across Cs from phase 1 alone.

Model SNDR under 70 dB at ss, 125 C
   *Symptom*: the first form of the model gave 67.2 dB at ss, 1.14 V, 125 C,
   and 68.2 dB with its noise set to zero. With a flat OTA gain it gave 74.4 dB.
   *Cause*: that form scaled the whole step by the gain error read at the
   output, so the error of each cycle was integrated as if it were charge. At
   the summing node charge is conserved, and the finite gain only sets how the
   held charge maps to the output, a static error after the integrator. What is
   lost each cycle is the charge that Cs and Cp keep at -x/A(x).
   *Fix*: the model integrates charge, maps it to the output through A(x), and
   takes the leak from the OTA gain, the fitted gain and Cp/Cs (doc/model.rst).
   The worst corner read 72.2 dB, and 71.6 dB once the clock generator had its
   delay capacitors. The OTA gain at swing is still what limits
   it, with 43 dB at 0.6 V at that corner.
