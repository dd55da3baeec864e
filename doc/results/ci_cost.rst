CI cost
=======

Every time below was taken on one machine of the project's kind: 8 cores,
Intel(R) Xeon(R) Processor @ 2.00GHz (KVM), as ``lscpu`` names it. Core-minutes
are user plus system time. Machines of this kind differ by nearly a factor of
two in speed, so the comparisons are made on this machine only, and each
changed bench was timed in turns with its old form while other runs shared the
machine.

Old tree on 2 cores
-------------------

``taskset -c 0,1 bash .ci/run`` on a clean clone of a33099c, with the locked
files of integrator 2, the comparator and the bias copied beside it, and three
other jobs on the remaining cores: exit 0, both configurations SIGNOFF PASS,
181.0 minutes of wall time and 340.8 core-minutes as ``.ci/run`` printed them.
Each bench's share, summed over its runs from their start and end times:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
     - Longest run (min)
   * - offset
     - 20
     - 86.6
     - 5.4
   * - uc2
     - 6
     - 60.2
     - 11.8
   * - uc1
     - 6
     - 55.3
     - 10.2
   * - int1_gain
     - 60
     - 35.7
     - 0.9
   * - model (block simulations)
     - 48
     - 26.5
     - 2.0
   * - fault bias_ib1_width_model (model)
     - 48
     - 21.6
     - 1.3
   * - fault bias_ib1_half_unit (int1_step)
     - 6
     - 20.5
     - 4.0
   * - agree (block simulations and a uc1 record)
     - 9
     - 15.1
     - 11.2
   * - int1_step
     - 6
     - 10.1
     - 1.9
   * - fault bias_ib1_width (ota1_dc)
     - 6
     - 7.8
     - 1.6
   * - ota1_dc
     - 6
     - 5.2
     - 0.9
   * - bias_start, ota_loop
     - 12
     - 0.8
     - 0.1

Changed benches side by side
----------------------------

Block decks, pinned to two cores, paired runs of the whole ngspice process
taken in turns (medians), with the Newton iterations of all six cases. The
circuits are the same, so the iteration ratio is the cost ratio.

.. list-table::
   :header-rows: 1

   * - Deck
     - Figures at the six cases
     - Newton iterations
     - CPU seconds, old and new (ratio)
   * - ota1_dc
     - every printed value the same
     - 137,765 and 89,847 (-35 %)
     - 31.1 and 16.1 (0.67), ss, 125 C
   * - ota2_dc
     - the same, but ``slope_rest`` at ss, -40 C 1461.334 against 1461.335
     - 152,437 and 101,939 (-33 %)
     - 29.1 and 20.8 (0.71), tt, -40 C
   * - comparator
     - ``offset_mv`` and ``mux_ron_kohm`` the same, also on three mismatch
       samples; ``t_decide_ns`` up to 2 ps later and ``idd_ua`` up to 0.04 %
       lower (no row or model input)
     - 766,472 and 334,006 (-56 %)
     - 65.8 and 24.2 (0.41), tt, 125 C
   * - int1_step
     - every measured value the same
     - 207,740 and 163,130 (-21 %)
     - 138.3 and 96.5 (0.74), tt, -40 C

The model bench at ss, 1.14 V, 125 C wrote the same parameter file with both
forms and read 71.604 dB, in 259 and 131 core-seconds (one run each).
``int1_gain`` and ``int2_gain`` are unchanged: a record cut to 18, 16 or 14 µs,
chgtol at 100 fC or a 50 ns maximum step each moved the fitted gain by 3e-5 to
1e-4, as much as the fit's own standard error (2.8e-5).

Records. No change to the modulator fixture was kept (design notes, "A record
cost 530 Newton iterations a cycle"). The best attempt, timed on the 64-cycle
robust deck at tt, one core, three runs of each form in turns: 115.6 against
139.4 core-seconds (median, ratio 0.74 to 0.86), 26,491 against 33,755 Newton
iterations. It stopped 1 of the 24 records of ``make robust``.

Offset, old record and new bench, on one core, runs of each generated deck of
tt sample 1 with ``rusage all``, taken in turns:

.. list-table::
   :header-rows: 1

   * - Deck
     - Core-seconds a run
     - Newton iterations
     - MOS devices
     - Iterations times devices
   * - modulator record, 60 µs
     - 222.95, 230.44, 214.29, 229.92
     - 56,353
     - 308
     - 17.4 million
   * - integrator 1 alone, 31 µs
     - 84.02, 97.51
     - 28,164
     - 254
     - 7.2 million

Figures, offset_mv at tt (mV), old record and new bench on the same draws of
integrator 1 and the test mux:

.. list-table::
   :header-rows: 1

   * - Case
     - Old
     - New
   * - sample 1
     - -0.4806
     - -0.4573
   * - sample 2
     - 0.1141
     - 0.1228
   * - sample 3
     - -0.7904
     - -0.7962
   * - sample 4
     - -0.9284
     - -0.9688
   * - sample 5
     - -0.9169
     - -0.9192
   * - nominal tt / ss_cold / ff_hot
     - -0.4907 / -0.3768 / -0.6907
     - -0.4912 / -0.3777 / -0.6911

The 20-sample row read a sigma of 0.98466 mV with the old record and 0.98269
mV with the new bench. The clock generator and bias draw other values in the
new bench, because integrator 2's OTA and the comparator precede them in the
modulator, which probably accounts for sample 4.

This work, 8 cores
------------------

``bash .ci/run`` on a clean clone of a06ef7a, no ``taskset``, with one other
simulation on the machine for its first minutes: 53.6 minutes of wall time and
292.6 core-minutes, 86 % of the old tree's. ``signoff/int1.toml`` gave SIGNOFF
PASS; ``signoff/emmsd.toml`` caught 4 of 4 faults and failed one row, int1_gain
at ss, -40 C, sample 10 (design notes, "Integrator-1 gain broken in two samples
at ss, -40 C"). The fixture's order was then put back, which changes no bench's
cost. A run on 2 cores was not made: at this cost it would need about two and
a half hours.
