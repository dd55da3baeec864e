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

Records and the integrator-1 gain bench
---------------------------------------

The modulator fixture now runs at reltol 2e-3 and trtol 40 with a 50 ns
maximum step, and two breakpoints on the clock's high level hold the step
short while the comparator regenerates (design notes, "A record cost 530
Newton iterations a cycle", row 8). uc1 ends at 285 µs and uc2 at 292 µs, just
after their windows. CI's records, samples 1 and 2 (schematic with integrator
1 extracted), were run with ``signoff sim`` on this machine with the benches of
a07d12c and set against the 8-core CI run of a06ef7a, whose circuit is the
same:

.. list-table::
   :header-rows: 1

   * - Record
     - Figures, before
     - Figures, after
     - Newton iterations, before
     - Newton iterations, after
   * - uc1 tt
     - 154, 154 ones; 21.170, 21.006 µA
     - 153, 154; 21.217, 21.084 µA
     - 154,736; 160,638
     - 86,278; 79,161
   * - uc1 ss_cold
     - 153, 154; 13.535, 13.503 µA
     - 153, 153; 13.571, 13.490 µA
     - 170,798; 162,575
     - 88,140; 87,160
   * - uc1 ff_hot
     - 153, 154; 36.345, 36.076 µA
     - 153, 153; 36.313, 36.167 µA
     - 145,955; 147,698
     - 83,503; 80,517
   * - uc2 tt
     - count 128, 128; 21.209, 21.050 µA
     - 127, 128; 21.224, 21.099 µA
     - 163,984; 169,366
     - 92,907; 86,785
   * - uc2 ss_cold
     - 127, 129; 13.567, 13.483 µA
     - 128, 128; 13.578, 13.495 µA
     - 181,220; 172,474
     - 94,128; 91,997
   * - uc2 ff_hot
     - 128, 128; 36.263, 36.179 µA
     - 128, 128; 36.325, 36.179 µA
     - 155,710; 155,612
     - 87,413; 87,624

``make robust`` completed 24 of 24 records (idd 20.06 to 21.31, 12.65 to
13.67 and 34.95 to 36.40 µA at tt, ss_cold and ff_hot). The agreement bench at
tt reads 0, and its two planted faults 0.199 and 0.398, as before. The nominal
robust deck at tt, pinned to one core, three whole-process runs of each form in
turn after one warm-up: 71.5 against 132.1 core-seconds (medians, ratio 0.544,
0.497 to 0.646 pair by pair), 18,484 against 33,755 Newton iterations, 21.08
against 21.01 µA.

``int1_gain`` ramps the supplies in 0.5 µs and ends at 9.29 µs, so the fit
takes edges 5 to 10 (design notes, "Half-length gain record"). At tt, 125 C,
nominal, through ``signoff sim`` pinned to one core while another ran other
simulations, three runs of each in turn: 27.2 against 41.2 core-seconds
(medians, ratio 0.566), 8,058 against 16,248 Newton iterations of its 230 MOS
devices. Over the six nominal cases the gain moved by -3.8e-5 to +2.6e-5; on
mismatch samples by up to 8.8e-5, where both records sit within 6.1e-5 of a
record at chgtol 1 fC.

The offset bench keeps its own tolerances: at the records' chgtol and step cap
its samples moved by up to 0.33 mV (design notes, "Offset depends on reltol").

This work on 2 cores
--------------------

``taskset -c 0,1 bash .ci/run`` on a clean clone of a07d12c, with the old
tree's own ``.ci/run`` on two other cores and single simulations on the rest:
exit 0, SIGNOFF PASS for both configurations, 4 of 4 faults caught, 99.5
minutes of wall time and 187.5 core-minutes. The old tree's run beside it,
``taskset -c 2,3`` on the clean clone of a33099c, gave SIGNOFF PASS for both
configurations in 183.6 minutes and 342.5 core-minutes, so this work costs 55 %
of the old tree's core-minutes on one machine at one time.
Each bench's share, summed as above:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - uc2
     - 6
     - 34.5
   * - uc1
     - 6
     - 33.5
   * - offset
     - 20
     - 28.4
   * - int1_gain
     - 60
     - 24.0
   * - model (block simulations)
     - 48
     - 18.6
   * - fault clockgen_p2pb_gate (int1_step)
     - 6
     - 15.4
   * - fault emmsd_input_swap (agree)
     - 9
     - 8.4
   * - int1_step
     - 6
     - 8.1
   * - int1_dc (signoff/int1.toml)
     - 6
     - 7.5
   * - fault emmsd_cmp_swap (agree)
     - 9
     - 7.4
   * - agree (block simulations and a uc1 record)
     - 9
     - 6.4
   * - ota1_dc, ota_loop, bias_start
     - 18
     - 3.5

The planted slip in the clock generator slows ``int1_step`` to about twice its
clean run. The model's SNDR at ss, 125 C read 72.225 against 71.604 dB before,
from int1_gain's shorter record alone: the fitted gain there moved from
0.499335 to 0.499315 and every other parameter stayed the same.

Since that run the offset bench reads its first window at edge 9 and ends at
23.2 µs (design notes, "Slow start of VCMI"). tt sample 1, pinned to one core,
three whole-process runs of each deck in turn after one warm-up: 60.9 against
81.5 core-seconds (medians, ratio 0.727, 0.644 to 0.791 pair by pair), 21,007
against 28,164 Newton iterations. That takes about 7 of the offset's 28
minutes off the run above.

The tree with that offset bench, 154dd0e, on a clean clone with ``taskset -c
0,1,4,5,6,7 bash .ci/run`` while the old tree's run held the other two cores:
exit 0, SIGNOFF PASS for both configurations, 4 of 4 faults caught, offset
sigma 0.98023 mV, 38.8 minutes of wall time and 186.1 core-minutes. Six runs
at once share each core's memory, so these core-minutes are not comparable
with the 2-core figures above. It was not run on 2 cores.
